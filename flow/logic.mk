# Alkrest logic build

LOGIC_BUILD   ?= build/logic
LOGIC_CELLS    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY ?= $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_SPICE    = $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice
LOGIC_MODELS   = $(LOGIC_CELLS)/verilog
LOGIC_RTL     ?= rtl/alkrest_ctrl.sv
LOGIC_TB       = tb/alkrest_ctrl_tb.sv

.PHONY: logic logic-sim logic-sim-gates logic-power

logic: $(LOGIC_BUILD)/alkrest_ctrl.spice

# Synthesise to kit cells
$(LOGIC_BUILD)/alkrest_ctrl.v $(LOGIC_BUILD)/alkrest_ctrl.json: $(LOGIC_RTL) flow/logic_synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic: synthesising $(LOGIC_RTL)"
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_BUILD=$(LOGIC_BUILD) LOGIC_RTL=$(LOGIC_RTL) TMPDIR=/tmp \
		yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/logic_synth.tcl
	@cat $(LOGIC_BUILD)/alkrest_ctrl_cells.txt

# Write the SPICE netlist
$(LOGIC_BUILD)/alkrest_ctrl.spice: $(LOGIC_BUILD)/alkrest_ctrl.json tools/logic_spice.py
	python3 tools/logic_spice.py $(LOGIC_BUILD)/alkrest_ctrl.json $(LOGIC_SPICE) $@

# Run the RTL bench
logic-sim:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/tb_rtl.vvp $(LOGIC_TB) $(LOGIC_RTL)
	vvp -n $(LOGIC_BUILD)/tb_rtl.vvp | tee $(LOGIC_BUILD)/tb_rtl.log
	@grep -q "^[0-9]* passed, 0 failed$$" $(LOGIC_BUILD)/tb_rtl.log

# Run the same bench on the mapped netlist with the kit's cell models
logic-sim-gates: $(LOGIC_BUILD)/alkrest_ctrl.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o $(LOGIC_BUILD)/tb_gates.vvp \
		-DALKREST_VCD=\"$(LOGIC_BUILD)/alkrest_ctrl.vcd\" \
		$(LOGIC_TB) $(LOGIC_BUILD)/alkrest_ctrl.v $(LOGIC_MODELS)/primitives.v $(LOGIC_MODELS)/sky130_fd_sc_hd.v
	vvp -n $(LOGIC_BUILD)/tb_gates.vvp | tee $(LOGIC_BUILD)/tb_gates.log
	@grep -q "^[0-9]* passed, 0 failed$$" $(LOGIC_BUILD)/tb_gates.log

# Report the power at 50 MHz with the bench's activity
logic-power: logic-sim-gates
	LOGIC_LIBERTY=$(LOGIC_LIBERTY) LOGIC_BUILD=$(LOGIC_BUILD) \
		openroad -no_init -exit flow/logic_power.tcl | tee $(LOGIC_BUILD)/power.log

# Logic bench and reset test around the model
# Each bench prints its figure last, so a missing figure means a run that
# stopped early, and the target fails. Failed checks are a figure, not an error.
LOGIC_MODEL     = model/alkrest_column.sv
LOGIC_COLUMN_TB = tb/alkrest_column_tb.sv
LOGIC_RESET_TB  = tb/alkrest_reset_tb.sv
LOGIC_BENCH     = $(LOGIC_BUILD)/bench

.PHONY: logic-bench

logic-bench:
	@mkdir -p $(LOGIC_BENCH)
	@rm -f $(LOGIC_BENCH)/column.log $(LOGIC_BENCH)/reset.log
	@echo "logic-bench: compiling the column bench and the reset test"
	@iverilog -g2012 -I tb -o $(LOGIC_BENCH)/column.vvp $(LOGIC_COLUMN_TB) $(LOGIC_MODEL) $(LOGIC_RTL) \
		2> $(LOGIC_BENCH)/column_compile.log || { cat $(LOGIC_BENCH)/column_compile.log; exit 1; }
	@iverilog -g2012 -I tb -o $(LOGIC_BENCH)/reset.vvp $(LOGIC_RESET_TB) $(LOGIC_MODEL) $(LOGIC_RTL) \
		2> $(LOGIC_BENCH)/reset_compile.log || { cat $(LOGIC_BENCH)/reset_compile.log; exit 1; }
	@echo "logic-bench: running the column bench"
	@vvp -n -l $(LOGIC_BENCH)/column.log $(LOGIC_BENCH)/column.vvp \
		|| { echo "logic-bench: the column bench stopped with an error"; exit 1; }
	@grep -q -E "^failures = [0-9]+$$" $(LOGIC_BENCH)/column.log \
		|| { echo "logic-bench: the column bench stopped before its figure"; exit 1; }
	@echo "logic-bench: running the reset test"
	@vvp -n -l $(LOGIC_BENCH)/reset.log $(LOGIC_BENCH)/reset.vvp \
		|| { echo "logic-bench: the reset test stopped with an error"; exit 1; }
	@grep -q -E "^unknown_outputs = [0-9]+$$" $(LOGIC_BENCH)/reset.log \
		|| { echo "logic-bench: the reset test stopped before its figure"; exit 1; }
