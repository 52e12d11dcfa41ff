NQGEN := target/release/nqgen
CELLS := nq_quad
SIGNOFF_CONFIG := signoff/nq_lpf.toml

.PHONY: all views check test signoff clean

all: views signoff

$(NQGEN): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

# The committed SPICE and LEF views are copies of these; signoff's rebuilt
# check holds them equal.
views: $(NQGEN)
	rm -rf build/spice build/gds build/lef
	$(NQGEN) build --out build $(CELLS)

check: views
	$(NQGEN) check --gds build/gds $(CELLS)

signoff: views
	signoff run $(SIGNOFF_CONFIG)

test: views
	cargo test --release --locked
	$(NQGEN) check --gds build/gds $(CELLS)
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build target
