# Alkrest column build

SIGNOFF_CONFIG := signoff/alkrest.toml
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all tables stimulus column test pytest signoff margin clock-variants review review-precharge review-leakage review-write review-power review-noise datasheet-runs datasheet-plots
.DEFAULT_GOAL := all

include flow/logic.mk
include layout/layout.mk
include bench/review.mk
include model/model.mk
include flow/flow.mk

all: tables logic stimulus layout column

# gm/ID, fT and inverter delay tables
tables: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# Bench stimulus, generated and committed
stimulus: bench/column_stimulus.inc bench/coupling_stimulus.inc bench/powerdown_stimulus.inc

bench/column_stimulus.inc bench/coupling_stimulus.inc bench/powerdown_stimulus.inc &: tools/column_stimulus.py alkrest/schedule.py
	$(PYTHON) -m tools.column_stimulus --folder bench

# Whole column at typical and 50 MHz, with each conversion's code
# The column simulates every drawn block from its extraction, so it needs every layout. The clock is
# named, because the bench's 100 MHz row would otherwise add a second run at tt.
# signoff sim exits non-zero when a row of the run misses its limit, and the energy row, which
# signoff/pending lists, does. The target therefore prints the conversions whatever signoff sim
# returned, and fails on a wrong code or a run that left no waveforms.
COLUMN_FOLDER := build/column
column: logic stimulus layout
	rm -rf $(COLUMN_FOLDER)
	-signoff sim $(SIGNOFF_CONFIG) column --corner tt --at fclk_mhz=50 --out $(COLUMN_FOLDER)
	$(PYTHON) -m alkrest.column $(COLUMN_FOLDER)/spec/column/tt_fclk_mhz_50.0 --vdd 1.8 --list \
		> $(COLUMN_FOLDER)/conversions.txt
	cat $(COLUMN_FOLDER)/conversions.txt
	grep -q "^code_errors = 0$$" $(COLUMN_FOLDER)/conversions.txt

# Measurement tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run every configuration side by side, then print each one's verdict and wall time
# Each line of a run's output is printed as it comes, after the configuration's name, and its
# whole log is kept under build/signoff/logs.
# Each run may start twice as many simulations as the machine has cores. signoff starts the rows in
# the order of the limits file and divides its cores among a configuration's faults, so with one slot
# a core the PD pulse and wake runs of signoff/alkrest.toml waited for the column runs, and the offset
# fault's samples ran four at a time while the other cores stood idle.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_LOGS := build/signoff/logs
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff: logic stimulus layout
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f $(SIGNOFF_LOGS)/$$name.status $(SIGNOFF_LOGS)/$$name.seconds; \
		echo "signoff: starting $$config"; \
		( start=$$(date +%s); \
		  signoff run -j $(SIGNOFF_JOBS) $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
		  echo $$? > $(SIGNOFF_LOGS)/$$name.status; \
		  echo $$(( $$(date +%s) - start )) > $(SIGNOFF_LOGS)/$$name.seconds ) & \
		tail -n +1 --pid=$$! -F $(SIGNOFF_LOGS)/$$name.log 2>/dev/null | sed -u "s|^|$$name: |" & \
	done; \
	wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		verdict=$$(tail -n 1 $(SIGNOFF_LOGS)/$$name.log); \
		echo "signoff: $$config took $$(cat $(SIGNOFF_LOGS)/$$name.seconds) s, exit $$(cat $(SIGNOFF_LOGS)/$$name.status), $$verdict"; \
		test "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# Design review runs
review: review-precharge review-leakage review-write review-power review-noise logic-power

review-precharge:
	signoff sim $(SIGNOFF_CONFIG) precharge_settle --corner ss_cold
	signoff sim $(SIGNOFF_CONFIG) precharge_settle --corner sf_cold

review-leakage:
	signoff sim $(SIGNOFF_CONFIG) cell_leakage --corner ff_hot

review-write:
	signoff sim $(SIGNOFF_CONFIG) cell_write --corner ss_cold
	signoff sim $(SIGNOFF_CONFIG) cell_write --corner sf_cold

review-power:
	for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
		signoff sim $(SIGNOFF_CONFIG) power_control --corner $$corner || exit 1; \
	done

review-noise:
	signoff sim $(SIGNOFF_CONFIG) comparator_noise --corner tt,ss_cold,ff_hot,sf_cold,fs_hot

# Half-LSB margin at the slow corners, from measured terms
MARGIN_FOLDER := build/margin
MARGIN_CORNERS := ss_cold,sf_cold
MARGIN_JOBS ?= 4

margin: logic stimulus layout
	signoff sim $(SIGNOFF_CONFIG) model --corner $(MARGIN_CORNERS) -j 2 --out $(MARGIN_FOLDER)/model
	signoff sim $(SIGNOFF_CONFIG) comparator_offset --corner $(MARGIN_CORNERS) --samples 30 -j $(MARGIN_JOBS) \
		--out $(MARGIN_FOLDER)/offset
	signoff sim $(SIGNOFF_CONFIG) comparator_memory --corner $(MARGIN_CORNERS) -j 2 --out $(MARGIN_FOLDER)/memory
	signoff sim bench/crossings.toml plate_settle --corner $(MARGIN_CORNERS) -j 2 --out $(MARGIN_FOLDER)/plate
	$(PYTHON) -m alkrest.margin --model $(MARGIN_FOLDER)/model --offset $(MARGIN_FOLDER)/offset \
		--memory $(MARGIN_FOLDER)/memory --plate $(MARGIN_FOLDER)/plate --corners $(MARGIN_CORNERS)

# Column at sf_cold with each comparator clock-path device 25% narrower and 25% wider
VARIANTS_FOLDER := build/variants
VARIANTS_JOBS ?= 6

clock-variants: logic stimulus layout
	signoff extract signoff/comparator.toml comparator
	rm -rf $(VARIANTS_FOLDER)
	$(PYTHON) tools/clock_variants.py build/extracted/comparator.spice --out $(VARIANTS_FOLDER)
	mkdir -p $(VARIANTS_FOLDER)/runs
	xargs -P $(VARIANTS_JOBS) -I NAME sh -c 'echo "clock-variants: NAME"; \
		signoff sim bench/comparator_variants.toml column --corner sf_cold -j 1 -D variant=$(VARIANTS_FOLDER)/NAME.spice \
		--out $(VARIANTS_FOLDER)/runs/NAME > $(VARIANTS_FOLDER)/runs/NAME.log 2>&1; \
		grep "^column sf_cold:" $(VARIANTS_FOLDER)/runs/NAME.log || echo "clock-variants: NAME gave no summary"' \
		< $(VARIANTS_FOLDER)/variants.txt
	$(PYTHON) tools/variants_table.py --folder $(VARIANTS_FOLDER) | tee $(VARIANTS_FOLDER)/table.md

# Datasheet runs and curves
# The offset, energy and wake-up curves come from a whole signoff run (SIGNOFF_RUN).
DATASHEET_RUNS := build/datasheet
SIGNOFF_RUN ?= build/signoff/alkrest

# The sweep goes below the row's 10 mV, where the delay passes 2 ns and signoff sim
# exits non-zero, so the target checks that every point was measured instead.
datasheet-runs: logic stimulus layout
	-signoff sim -j 2 $(SIGNOFF_CONFIG) comparator_delay --corner tt,ss_cold,ff_hot \
		--at overdrive=1m,2m,5m,10m,20m,50m,100m --out $(DATASHEET_RUNS)/delay
	test "$$(grep -c '^comparator_delay,' $(DATASHEET_RUNS)/delay/spec/values.csv)" -eq 21

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --signoff-run $(SIGNOFF_RUN) --delay-run $(DATASHEET_RUNS)/delay --out doc
