RUN_DIR ?= $(abspath ../../build/review)
export RUN_DIR
export OMP_NUM_THREADS = 1

.PHONY: review startup cmloop cascode psrr

review: startup cmloop cascode psrr

startup:
	./run_deck.sh startup startup_us_own_final startup_us_op_final settle_us_op_final_5ms_run

cmloop:
	./run_deck.sh cmloop phase_margin_deg late_over_early_amplitude cm_settle_ns

cascode:
	./cascode_corners.sh

psrr:
	./run_deck.sh psrr diff_supply_gain_mv_per_v psrr_db
