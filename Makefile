NQGEN := target/release/nqgen
CELLS := nq_quad nq_gm nq_cmfb nq_lpf
SIGNOFF_CONFIG := signoff/nq_lpf.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed

.PHONY: all views check lefcheck test signoff bias clean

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

# OpenROAD must read every committed LEF after the kit's technology LEF, and
# must refuse the bad cases in tests/cases/lef.
lefcheck:
	tests/lef/read_lef lef/*.lef
	tests/lef/test_read_lef

signoff: views
	signoff run $(SIGNOFF_CONFIG)

# A stamp, because touching the interpreter would follow its symlink.
$(PYTHON_READY): bias/requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r bias/requirements.txt
	touch $@

bias: $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) -m bias.study --runs build/bias --report doc/bias_study.md

test: views $(PYTHON_READY)
	cargo test --release --locked
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -p no:cacheprovider bias/tests
	$(NQGEN) check --gds build/gds $(CELLS)
	$(MAKE) --no-print-directory lefcheck
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build target
