# Alkrest logic flow

.PHONY: flow flow-power

# Place and route the logic, and print the worst slacks and violations
flow: $(LOGIC_BUILD)/alkrest_ctrl.v
	flow/flow.sh

# Report the routed logic's power with the gate-level bench's activity
flow-power: logic-sim-gates
	flow/flow.sh power
