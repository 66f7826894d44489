# Alkrest column build

SIGNOFF_CONFIG := signoff/alkrest.toml
SIM_FOLDER := build/signoff/alkrest.sim
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all tables stimulus column test pytest signoff review review-precharge review-leakage review-write review-power
.DEFAULT_GOAL := all

include flow/logic.mk

all: tables logic stimulus column

# gm/ID, fT and inverter delay tables
tables: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid
	touch $@

# Bench stimulus, generated and committed
stimulus: bench/column_stimulus.inc bench/powerdown_stimulus.inc

bench/column_stimulus.inc bench/powerdown_stimulus.inc &: tools/column_stimulus.py
	$(PYTHON) tools/column_stimulus.py --folder bench

# Whole column at typical, with each conversion's code
column: logic stimulus
	signoff sim $(SIGNOFF_CONFIG) column --corner tt
	$(PYTHON) -m alkrest.column $(SIM_FOLDER).column/spec/column/tt --vdd 1.8 --list

# Measurement tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: logic stimulus
	signoff run $(SIGNOFF_CONFIG)

# Design review runs
review: review-precharge review-leakage review-write review-power logic-power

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
