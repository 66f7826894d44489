# Crossing and review runs

CROSSINGS_CONFIG := bench/crossings.toml
CROSSINGS_FOLDER := build/crossings
CROSSINGS_JOBS ?= 3

.PHONY: crossings crossings-runs crossings-table

# Crossings of the specification's ranges
CROSSINGS := slow_cold fast_hot_low_supply fast_cold_high_supply ss_passives_low ff_passives_high
CROSSINGS_BENCHES := precharge_settle cell_write cell_leakage power_control comparator_offset comparator_delay wake pd_pulse

crossing_slow_cold := --corner ss_cold --at vdd=1.6 --at temp=-40
crossing_fast_hot_low_supply := --corner ff_hot --at vdd=1.6 --at temp=125
crossing_fast_cold_high_supply := --corner ff_hot --at vdd=1.95 --at temp=-40
crossing_ss_passives_low := --corner ss_passives_low
crossing_ff_passives_high := --corner ff_passives_high
samples_comparator_offset := --samples 30

CROSSINGS_LOGS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_FOLDER)/$(crossing)/$(bench).log))

crossings: logic stimulus layout
	$(MAKE) -j $(CROSSINGS_JOBS) crossings-runs
	$(MAKE) crossings-table

crossings-runs: $(CROSSINGS_LOGS)

crossings-table:
	$(PYTHON) tools/crossings_table.py --folder $(CROSSINGS_FOLDER) --out doc/crossings.md

# Run one bench on one core with its log
# Each run keeps its log beside its run folder, with the exit status as its last line, so a run
# that fails is recorded and the table marks it failed. The comparator is simulated from its extraction.
logged_sim = mkdir -p $(dir $(1)); \
	command="signoff sim $(or $(3),$(CROSSINGS_CONFIG)) $(2) -j 1 --out $(1)"; \
	echo "command: $$command" > $(1).log.partial; \
	$$command >> $(1).log.partial 2>&1; \
	echo "exit status $$?" >> $(1).log.partial; \
	mv $(1).log.partial $(1).log; \
	tail -n 3 $(1).log

# Run one bench at one crossing
define crossing_run
$(CROSSINGS_FOLDER)/$(1)/$(2).log: $(CROSSINGS_CONFIG) bench/$(2).sp bench/decision_steps.inc $(wildcard circuit/*.spice) $(if $(filter wake pd_pulse,$(2)),$(LOGIC_BUILD)/alkrest_ctrl.spice)
	@echo "crossings: $(2) at $(1)"
	@$$(call logged_sim,$(CROSSINGS_FOLDER)/$(1)/$(2),$(2) $(crossing_$(1)) $(samples_$(2)))
endef

$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSINGS_BENCHES),$(eval $(call crossing_run,$(crossing),$(bench)))))

# Design review runs
REVIEW_FOLDER := $(CROSSINGS_FOLDER)/review
PULSE_WIDTHS := 0.1n 0.3n 1n 3n

.PHONY: review-runs review-wake-phases review-pd-pulses review-clock-stop review-plate-settle review-100mhz review-coupling

# Run one review bench, with any further prerequisites and another configuration
define review_run
$(REVIEW_FOLDER)/$(1).log: $(or $(5),$(CROSSINGS_CONFIG)) bench/$(2).sp bench/decision_steps.inc bench/column_body.inc $(wildcard circuit/*.spice) $(4)
	@echo "review: $(1)"
	@$$(call logged_sim,$(REVIEW_FOLDER)/$(1),$(2) $(3),$(5))
endef

# Wake phases at ss_cold: the worst phase, half a period later, and just before the sampling edge
$(eval $(call review_run,wake_worst_phase,wake,--corner ss_cold,$(LOGIC_BUILD)/alkrest_ctrl.spice))
$(eval $(call review_run,wake_half_period_later,wake,--corner ss_cold --at release_shift=10n,$(LOGIC_BUILD)/alkrest_ctrl.spice))
$(eval $(call review_run,wake_before_edge,wake,--corner ss_cold --at release_shift=-1n,$(LOGIC_BUILD)/alkrest_ctrl.spice))
REVIEW_WAKE := $(addprefix $(REVIEW_FOLDER)/,wake_worst_phase.log wake_half_period_later.log wake_before_edge.log)

# PD pulses through the whole column, each in the worst phase that the bench finds
$(foreach corner,ff_hot ss_cold,$(foreach width,$(PULSE_WIDTHS),$(eval $(call review_run,pd_pulse_$(corner)_$(width),pd_pulse,--corner $(corner) --at pulse_width=$(width),$(LOGIC_BUILD)/alkrest_ctrl.spice))))
REVIEW_PULSES := $(foreach corner,ff_hot ss_cold,$(foreach width,$(PULSE_WIDTHS),$(REVIEW_FOLDER)/pd_pulse_$(corner)_$(width).log))

# Clock stopped for 10 us with PD low
$(eval $(call review_run,clock_stop_ff_hot,clock_stop,--corner ff_hot,$(LOGIC_BUILD)/alkrest_ctrl.spice))

# One cell's plate settling, at every locked corner
$(foreach corner,tt ss_cold ff_hot sf_cold fs_hot,$(eval $(call review_run,plate_settle_$(corner),plate_settle,--corner $(corner))))
REVIEW_PLATES := $(foreach corner,tt ss_cold ff_hot sf_cold fs_hot,$(REVIEW_FOLDER)/plate_settle_$(corner).log)

# Whole column at 100 MHz at the corners that CI runs only at 50 MHz
CLOCK_100MHZ_CORNERS := sf_cold ff_hot fs_hot
$(foreach corner,$(CLOCK_100MHZ_CORNERS),$(eval $(call review_run,column_100mhz_$(corner),column,--corner $(corner) --at fclk_mhz=100,$(LOGIC_BUILD)/alkrest_ctrl.spice bench/column_stimulus.inc)))
REVIEW_100MHZ := $(foreach corner,$(CLOCK_100MHZ_CORNERS),$(REVIEW_FOLDER)/column_100mhz_$(corner).log)

# Line settling at 100 MHz with the gear integrator, at every locked corner
SETTLING_CONFIG := bench/column_gear.toml
SETTLING_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
$(foreach corner,$(SETTLING_CORNERS),$(eval $(call review_run,line_settling_$(corner),column,--corner $(corner) --at fclk_mhz=100,$(LOGIC_BUILD)/alkrest_ctrl.spice bench/column_stimulus.inc tools/line_settling.py alkrest/column.py,$(SETTLING_CONFIG))))
REVIEW_SETTLING := $(foreach corner,$(SETTLING_CORNERS),$(REVIEW_FOLDER)/line_settling_$(corner).log)

# Whole column at tt with the idle rows written during conversions, with the gear integrator
$(eval $(call review_run,column_coupling_tt,column_coupling,--corner tt,$(LOGIC_BUILD)/alkrest_ctrl.spice bench/coupling_stimulus.inc alkrest/column.py,$(SETTLING_CONFIG)))

review-wake-phases: logic layout
	$(MAKE) -j $(CROSSINGS_JOBS) $(REVIEW_WAKE)

review-pd-pulses: logic layout
	$(MAKE) -j $(CROSSINGS_JOBS) $(REVIEW_PULSES)

review-clock-stop: logic layout
	$(MAKE) $(REVIEW_FOLDER)/clock_stop_ff_hot.log

review-plate-settle: layout
	$(MAKE) -j $(CROSSINGS_JOBS) $(REVIEW_PLATES)

review-100mhz: logic stimulus layout
	$(MAKE) -j $(CROSSINGS_JOBS) $(REVIEW_100MHZ) $(REVIEW_SETTLING)

review-coupling: logic stimulus layout
	$(MAKE) $(REVIEW_FOLDER)/column_coupling_tt.log

review-runs: review-plate-settle review-wake-phases review-pd-pulses review-clock-stop review-100mhz review-coupling
