NQGEN := target/release/nqgen
CELLS := nq_quad nq_gm nq_cmfb nq_lpf
SIGNOFF_CONFIG := signoff/nq_lpf.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_READY := $(VENV)/installed

.PHONY: all views check lefcheck test benchtest layouttest plot signoff pexrc xtran bias probe oppoint cmshare triode mc acceptance crossings clean

all: views signoff

$(NQGEN): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	cargo build --release --locked

# The committed SPICE and LEF views are copies of these; signoff's rebuilt
# check holds them equal. Each cell's own GDS goes to build/gds/cell, and the
# merge writes build/gds/CELL.gds with every subcell, which signoff reads.
views: $(NQGEN)
	rm -rf build/spice build/gds build/lef
	$(NQGEN) build --out build $(CELLS)
	$(NQGEN) merge --gds build/gds $(CELLS)

check: views
	$(NQGEN) check --gds build/gds $(CELLS)

# OpenROAD must read every committed LEF after the kit's technology LEF, and
# must refuse the bad cases in tests/cases/lef.
lefcheck:
	tests/lef/read_lef lef/*.lef
	tests/lef/test_read_lef

# The tran bench's post script runs in .venv.
signoff: views $(PYTHON_READY)
	signoff run $(SIGNOFF_CONFIG)

# A stamp, because touching the interpreter would follow its symlink.
$(PYTHON_READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

bias: $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) -m bias.study --runs build/bias --report doc/bias_study.md

# Stub cells in tests/cases stand in for the filter, and the Monte Carlo,
# noise-study and crossings tests read text fixtures, so these need no kit.
benchtest: $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -p no:cacheprovider benches/tests sim/lpf/tests sim/noise/tests sim/mc/tests \
		sim/crossings/tests sim/acceptance/tests sim/pex/tests

# LAYOUT PLOT
# KLayout's Python module lives in the interpreter that PYTHON_EXE names, not
# in .venv, so the tests that need it get a pytest of their own under build/.
CELL = nq_gm
KLAYOUT_PYTHON = $(PYTHON_EXE)
LAYOUT_PYTEST := build/layout-pytest

plot: views
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make plot: PYTHON_EXE names no Python with the klayout module" >&2; exit 2; }
	$(KLAYOUT_PYTHON) doc/layout/plot.py build/gds/$(CELL).gds $(CELL) doc/layout/$(CELL).png

$(LAYOUT_PYTEST)/installed: requirements.txt
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make layouttest: PYTHON_EXE names no Python with the klayout module" >&2; exit 2; }
	rm -rf $(LAYOUT_PYTEST)
	$(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --target $(LAYOUT_PYTEST) \
		$$(grep '^pytest==' requirements.txt)
	touch $@

layouttest: $(LAYOUT_PYTEST)/installed
	PYTHONPATH=$(LAYOUT_PYTEST) $(KLAYOUT_PYTHON) -m pytest -q -p no:cacheprovider doc/layout/tests sim/pex/layout_tests

# WIRE RESISTANCE
# The sign-off run extracts nq_gm with wiring capacitance only. This runs the
# ac bench at ss, 125 C, 3.0 V on that netlist and on Magic's rc netlist, and
# fails when wire resistance moves a figure more than rc_check.py allows. Both
# runs use KLU, which solves the rc netlist about twice as fast as
# ngspice's default solver. Both runs take --samples 0, since the ac bench
# otherwise runs tune_low_mc's 40 mismatch samples at the point as well.
PEXRC := build/pexrc
pexrc: views $(PYTHON_READY)
	rm -rf $(PEXRC) && mkdir -p $(PEXRC)
	grep -q '^parasitics = "c"$$' $(SIGNOFF_CONFIG)
	! grep -q '^\[spice\]' $(SIGNOFF_CONFIG)
	printf '\n[spice]\noptions = "klu"\n' > $(PEXRC)/klu.toml
	cat $(SIGNOFF_CONFIG) $(PEXRC)/klu.toml > $(PEXRC)/c.toml
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' $(PEXRC)/c.toml > $(PEXRC)/rc.toml
	signoff sim $(PEXRC)/c.toml ac --corner ss --at temp=125 --at vdd=3.0 --samples 0 --out $(PEXRC)/c > $(PEXRC)/c.txt
	signoff sim $(PEXRC)/rc.toml ac --corner ss --at temp=125 --at vdd=3.0 --samples 0 --out $(PEXRC)/rc > $(PEXRC)/rc.txt
	$(PYTHON) sim/pex/rc_check.py $(PEXRC)/c.txt $(PEXRC)/rc.txt

# The tran bench simulates the schematic nq_gm and nq_cmfb until nq_lpf is
# drawn. This runs its deck at the slow common-mode points with the extracted
# nq_gm and nq_cmfb too.
XTRAN_POINTS := fs,-40,3.6 fs,-40,3.0 fs_lo,-40,3.6 ss,-40,3.6 ss_lo,-40,3.6 ff,-40,3.0
xtran: views $(PYTHON_READY)
	signoff extract $(SIGNOFF_CONFIG) nq_gm nq_cmfb
	OMP_NUM_THREADS=1 $(PYTHON) sim/pex/xtran.py build/xtran build/extracted $(XTRAN_POINTS)

# Transient probe of the filter at tt 27 C and ff -40 C, cap low
probe: views
	python3 sim/lpf/probe.py build/probe

# Operating points, window-end saturation, hand checks and the offset budget for doc/nq_gm.md
oppoint: views $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) sim/lpf/op_points.py build/op > build/nq_gm_op.md
	mv build/nq_gm_op.md doc/nq_gm_op.md

# Share of each device's mismatch in the output common-mode error at ff,
# -40 C, 3.6 V, VC = 1.0 V, against 40 mismatch samples, for doc/cm_error_share.md
cmshare: $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) sim/lpf/cm_share.py build/cmshare build/cm_error_share.md
	mv build/cm_error_share.md doc/cm_error_share.md

# MONTE CARLO
# Plain assignments, so that a TEMP in the environment is not taken for a
# temperature; make mc TEMP=-40 VDD=3.6 still overrides them.
BENCH = offset
CORNER = tt
TEMP =
VDD =
RUNS = 40
FIGURE =
MC_OUT = build/mc
MC_AT = $(if $(TEMP)$(VDD),--at temp=$(TEMP) --at vdd=$(VDD))
# No --schematic, so that the samples run on the views that the sign-off run
# simulates: the ac bench places the drawn nq_gm and nq_cmfb and takes their
# extracted netlists, and the other benches place nq_lpf, which has no layout.
MC_SIM = $(strip signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --samples $(RUNS) $(MC_AT))

# signoff sim exits 1 when it misses a row. mc.py still writes the report
# then, because every sample ran, and exits non-zero after it.
mc: views $(PYTHON_READY)
	@test "$(if $(TEMP),1,0)" = "$(if $(VDD),1,0)" || { echo "make mc: give TEMP and VDD together, or neither" >&2; exit 2; }
	mkdir -p $(MC_OUT)
	OMP_NUM_THREADS=1 $(MC_SIM) > $(MC_OUT)/signoff.log 2>&1; echo $$? > $(MC_OUT)/signoff.status; cat $(MC_OUT)/signoff.log
	$(PYTHON) sim/mc/mc.py build/signoff/$(basename $(notdir $(SIGNOFF_CONFIG))).sim.$(BENCH)/spec/$(BENCH) \
		--bench $(BENCH) --corner $(CORNER) --runs $(RUNS) $(if $(FIGURE),--figure $(FIGURE)) \
		$(if $(TEMP)$(VDD),--temp $(TEMP) --vdd $(VDD)) --command "$(MC_SIM)" --out $(MC_OUT) \
		--signoff-output $(MC_OUT)/signoff.log --signoff-status $$(cat $(MC_OUT)/signoff.status)

# ACCEPTANCE
# The worst points come from the values file of a sign-off run, by default
# the one make signoff leaves. It is copied first, so that the points and the
# note read the same file even if a sign-off run starts meanwhile.
# SIGNOFF_COMMIT names that run's commit in the note.
SIGNOFF_VALUES = build/signoff/$(basename $(notdir $(SIGNOFF_CONFIG)))/spec/values.csv
SIGNOFF_COMMIT =

# Every bench and point runs even after a failure, each through make mc with
# its own log. mc.py writes a samples file only when every run was read, and
# exits non-zero after it only for a row that signoff sim missed, so the note
# is judged from the samples files alone and fails on any that is missing.
# UNMEASURED names rows that the sign-off run printed no value for, which
# are then judged at the fixed points only, and the note says so.
UNMEASURED =
ACCEPTANCE_UNMEASURED = $(foreach row,$(UNMEASURED),--unmeasured $(row))
acceptance: views $(PYTHON_READY)
	@test -f "$(SIGNOFF_VALUES)" || { echo "make acceptance: no values file of a sign-off run at $(SIGNOFF_VALUES) (run make signoff, or give SIGNOFF_VALUES)" >&2; exit 2; }
	rm -rf build/acceptance
	mkdir -p build/acceptance
	cp "$(SIGNOFF_VALUES)" build/acceptance/signoff_values.csv
	$(PYTHON) sim/acceptance/acceptance.py points build/acceptance/signoff_values.csv $(ACCEPTANCE_UNMEASURED) > build/acceptance/runs
	while read bench corner temp vdd runs; do \
		$(MAKE) --no-print-directory mc BENCH=$$bench CORNER=$$corner TEMP=$$temp VDD=$$vdd RUNS=$$runs FIGURE= \
			MC_OUT=build/acceptance < /dev/null > build/acceptance/$${bench}_$${corner}_$${temp}C_$${vdd}V.log 2>&1; \
		echo "make acceptance: $$bench at $$corner, $$temp C, $$vdd V, exit $$?"; \
	done < build/acceptance/runs
	$(PYTHON) sim/acceptance/acceptance.py table build/acceptance --values build/acceptance/signoff_values.csv \
		--values-source "$(SIGNOFF_VALUES)" $(if $(SIGNOFF_COMMIT),--signoff-commit "$(SIGNOFF_COMMIT)") \
		$(ACCEPTANCE_UNMEASURED) --command "make acceptance"

# CROSSINGS
CROSSINGS_CONFIG := signoff/crossings.toml
CROSSINGS_TEMPS := -40,125
CROSSINGS_VDDS := 3.0,3.6
# No --schematic, as with make mc: the ac bench takes the extracted nq_gm and
# nq_cmfb that the sign-off run simulates.
CROSSINGS_SIM = signoff sim $(CROSSINGS_CONFIG) ac tran --corner $$(cat build/crossings/corners) --samples 0 \
	--at temp=$(CROSSINGS_TEMPS) --at vdd=$(CROSSINGS_VDDS) --out build/crossings/signoff

# The corner list is checked against the limits file before anything runs.
# As with make mc, a missed row fails the target after the table is written.
crossings: views $(PYTHON_READY)
	mkdir -p build/crossings
	rm -f build/crossings/crossings.md
	$(PYTHON) sim/crossings/crossings.py corners $(CROSSINGS_CONFIG) > build/crossings/corners
	OMP_NUM_THREADS=1 $(CROSSINGS_SIM) > build/crossings/signoff.log 2>&1; echo $$? > build/crossings/signoff.status; \
		cat build/crossings/signoff.log
	$(PYTHON) sim/crossings/crossings.py table build/crossings/signoff --config $(CROSSINGS_CONFIG) \
		--temps=$(CROSSINGS_TEMPS) --vdds=$(CROSSINGS_VDDS) --command "$(CROSSINGS_SIM)" \
		--signoff-output build/crossings/signoff.log --signoff-status $$(cat build/crossings/signoff.status) \
		--out build/crossings/crossings.md

# Channel noise of the CMFB's triode devices, alone and inside the filter
triode: views $(PYTHON_READY)
	OMP_NUM_THREADS=1 $(PYTHON) sim/noise/triode.py build/noise > build/triode_noise.md
	mv build/triode_noise.md doc/triode_noise.md

test: views $(PYTHON_READY)
	cargo test --release --locked
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -p no:cacheprovider bias/tests
	$(MAKE) --no-print-directory benchtest
	$(MAKE) --no-print-directory layouttest
	$(NQGEN) check --gds build/gds $(CELLS)
	$(MAKE) --no-print-directory lefcheck
	$(MAKE) --no-print-directory -j2 -O pexrc signoff

clean:
	rm -rf build target
