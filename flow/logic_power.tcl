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
# The clock is virtual, so that every net takes its activity from the bench.
# From a clock on the port, the timer would carry the free clock through each
# clock gate, closed or not, and charge the cells behind it every cycle.
create_clock -name clk -period $period_ns
set_load $output_load [all_outputs]

# Annotate the activity of plain conversions from the gate-level bench
puts "logic-power: reading activity from $build/alkrest_ctrl.vcd"
read_vcd -scope alkrest_ctrl_tb/dut $build/alkrest_ctrl.vcd

# Check that the bench's clock runs at the reported rate
set clock_activity [lindex [get_property [get_ports clk] activity] 0]
set clock_expected [expr {2.0 / ($period_ns * 1e-9)}]
if {abs($clock_activity - $clock_expected) > 0.02 * $clock_expected} {
    puts "logic-power: error: clk toggles at [format %.4g $clock_activity] a second, expected [format %.4g $clock_expected]"
    exit 1
}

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

# Sum the cells by kind
set kinds {flop {__df} latch {__dl[rx]} clock_gate {__dlclkp} hold_delay {__dlygate} other {}}
foreach {kind pattern} $kinds { set kind_total($kind) 0.0 }
foreach cell [get_cells *] {
    set power [lindex [sta::instance_power $cell $scene] 3]
    foreach {kind pattern} $kinds {
        if {$pattern eq "" || [regexp $pattern [get_property $cell ref_name]]} {
            set kind_total($kind) [expr {$kind_total($kind) + $power}]
            break
        }
    }
}
foreach {kind pattern} $kinds {
    puts [format "logic-power: %-10s cells %6.1f fJ a conversion" $kind [expr {$kind_total($kind) * $conversion_ns * 1e6}]]
}

# Print the figures
puts [format "total_power_uw = %.3f" [expr {$total * 1e6}]]
puts [format "energy_per_conversion_pj = %.3f" [expr {$total * $conversion_ns * 1e-9 * 1e12}]]
puts [format "free_clock_energy_pj = %.3f" [expr {$clock_total * $conversion_ns * 1e-9 * 1e12}]]
