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
