# Alkrest logic power

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $::env(LOGIC_LIBERTY)
set build $::env(LOGIC_BUILD)
set period_ns 20.0
set conversion_ns 100.0

# Estimated load of each output, the input of its column driver and wire (pF)
set output_load 0.005

# Read the mapped netlist
puts "logic-power: reading $build/alkrest_ctrl.v"
read_lef $cells/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $cells/lef/sky130_fd_sc_hd.lef
read_liberty $liberty
read_verilog $build/alkrest_ctrl.v
link_design alkrest_ctrl

# Constrain the clock and the loads
create_clock -name clk -period $period_ns [get_ports clk]
set_load $output_load [all_outputs]

# Stop the free clock at the synchroniser gate
# Its clock OR sits at 1 after release, but the timer would otherwise carry
# the free clock through it and charge both synchroniser flops every cycle.
set_disable_timing -from A -to X [get_cells sync_gate]

# Annotate the activity of plain conversions from the gate-level bench
puts "logic-power: reading activity from $build/alkrest_ctrl.vcd"
read_vcd -scope alkrest_ctrl_tb/dut $build/alkrest_ctrl.vcd

# Report
report_power

set scene [sta::cmd_scene]
set total [lindex [sta::design_power $scene] 3]

# Sum the cells that see the free clock
set clock_total 0.0
foreach cell [get_cells -of_objects [get_nets clk]] {
    set power [lindex [sta::instance_power $cell $scene] 3]
    set clock_total [expr {$clock_total + $power}]
    puts [format "logic-power: free clock cell %-22s %-28s %6.1f fJ a conversion" \
              [get_full_name $cell] [get_property $cell ref_name] [expr {$power * $conversion_ns * 1e6}]]
}

# Print the figures
puts [format "total_power_uw = %.3f" [expr {$total * 1e6}]]
puts [format "energy_per_conversion_pj = %.3f" [expr {$total * $conversion_ns * 1e-9 * 1e12}]]
puts [format "free_clock_energy_pj = %.3f" [expr {$clock_total * $conversion_ns * 1e-9 * 1e12}]]
