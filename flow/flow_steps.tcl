# Alkrest flow steps

# Cells placed by hand in the RTL, with their count
# The database keeps the netlist's escape before each bracket.
set ::alkrest_hand_cells {
    {^act_delay\\?\[[0-9]+\\?\]\.cell$} 15
    {^write_delay\\?\[[0-9]+\\?\]\.cell$} 6
    {^low_gate\\?\[[0-9]+\\?\]\.cell$} 7
    {^capture_gate\\?\[[0-9]+\\?\]\.cell$} 3
    {^high_gate\\?\[[0-9]+\\?\]\.cell$} 2
    {^write_clear$} 1
    {^sync_gate$} 1
    {^late_gate$} 1
    {^half_low_driver$} 1
}

# Wire estimate of the SPICE netlist writer (pF a net and a sink)
set ::alkrest_wire_base 0.001
set ::alkrest_wire_sink 0.0005

# Find the hand-placed cells, and check their count
proc alkrest_hand_cells {} {
    set cells {}
    set block [ord::get_db_block]
    foreach {pattern expected} $::alkrest_hand_cells {
        set found 0
        foreach inst [$block getInsts] {
            if {[regexp $pattern [$inst getName]]} {
                lappend cells $inst
                incr found
            }
        }
        if {$found != $expected} {
            error "alkrest: $found cells match $pattern, expected $expected"
        }
    }
    return $cells
}

# Set or clear dont_touch on the hand-placed cells
proc alkrest_keep_hand_cells {keep} {
    set cells [alkrest_hand_cells]
    foreach inst $cells {
        $inst setDoNotTouch $keep
    }
    puts "alkrest: dont_touch $keep on [llength $cells] hand-placed cells"
}

# Keep the hand-placed cells
# The flow removes buffers before placement, and a delay cell's function is a
# buffer's, so every hand-placed cell is dont_touch. The nets from the ports
# into the delay cells are kept too: the delay cells are the inputs' hold
# repair, and the resizer fails when it tries to buffer a net whose only
# load it may not touch.
proc alkrest_post_synth {} {
    alkrest_keep_hand_cells 1
    foreach inst [alkrest_hand_cells] {
        if {[string match sky130_fd_sc_hd__dlygate* [[$inst getMaster] getName]]} {
            [[$inst findITerm A] getNet] setDoNotTouch 1
        }
    }
}

# Free the hand-placed cells for the power grid
# global_connect skips dont_touch cells and would leave their supply pins
# unconnected, so they are freed while the grid is built and kept again after.
proc alkrest_pre_pdn {} {
    alkrest_keep_hand_cells 0
}

proc alkrest_post_pdn {} {
    alkrest_keep_hand_cells 1
    foreach inst [alkrest_hand_cells] {
        foreach pin {VPWR VGND VPB VNB} {
            set net [[$inst findITerm $pin] getNet]
            if {$net eq "NULL"} {
                error "alkrest: [$inst getName]/$pin is not connected"
            }
        }
    }
}

# Pad the tie cells before each legalisation
# A conb_1 beside some cells breaks npc.2 in the kit's DRC deck.
proc alkrest_pad_tie_cells {} {
    set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}

# Build no tree on CLK
# The hand-placed clock cells are the tree, and the benches simulate them
# without buffers. Buffers ahead of them would cost energy on the free clock
# and time a clock network that no bench simulates.
proc alkrest_pre_cts {} {
    alkrest_pad_tie_cells
    set_cts_config -skip_nets [get_nets clk]
}

# Repair after the tree, against the constraints read again
proc alkrest_post_cts {} {
    alkrest_pad_tie_cells
    set ::clock_tree_built 1
    source $::env(ALKREST_SDC)
    estimate_parasitics -placement
    repair_timing_helper
    detailed_placement
    check_placement -verbose
}

# Write the routed slack at each corner
proc alkrest_post_final_report {} {
    alkrest_check_setup routed
    set report [open $::env(REPORTS_DIR)/alkrest_slack.rpt w]
    foreach corner $::env(CORNERS) {
        puts $report [format "routed %s setup_slack_ns %.4f" $corner [worst_slack -corner $corner -max]]
        puts $report [format "routed %s hold_slack_ns %.4f" $corner [worst_slack -corner $corner -min]]
    }
    close $report
    report_checks -path_delay max -group_path_count 5 -format end
    report_checks -path_delay min -group_path_count 5 -format end
}

# Stop on unconstrained endpoints, loops or missing clocks
proc alkrest_check_setup {name} {
    if {![check_setup -verbose]} {
        error "alkrest: check_setup found problems in the $name netlist"
    }
}

# Time the simulated netlist
# The benches simulate the Yosys netlist with the writer's wire estimate on
# every net, so the same netlist and loads are timed here.
proc alkrest_time_netlist {} {
    global alkrest_wire_base alkrest_wire_sink
    set libraries [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    define_corners slow fast
    read_liberty -corner slow $libraries/sky130_fd_sc_hd__$::env(ALKREST_SLOW).lib
    read_liberty -corner fast $libraries/sky130_fd_sc_hd__$::env(ALKREST_FAST).lib
    read_verilog $::env(ALKREST_NETLIST)
    link_design alkrest_ctrl
    source $::env(ALKREST_SDC)

    # Load each net as the SPICE netlist does
    foreach net [get_nets *] {
        set sinks [expr {[llength [get_pins -quiet -of_objects $net]] - 1}]
        set_load [expr {$alkrest_wire_base + $alkrest_wire_sink * max($sinks, 0)}] $net
    }

    alkrest_check_setup simulated
    set report [open $::env(ALKREST_REPORT) w]
    foreach corner {slow fast} {
        puts $report [format "simulated %s setup_slack_ns %.4f" $corner [worst_slack -corner $corner -max]]
        puts $report [format "simulated %s hold_slack_ns %.4f" $corner [worst_slack -corner $corner -min]]
    }
    close $report
    report_checks -path_delay max -group_path_count 5 -format end
    report_checks -path_delay min -group_path_count 5 -format end
    report_checks -path_delay max -format full_clock_expanded
    report_checks -path_delay min -format full_clock_expanded
}

# Report the power of the routed logic
# The clock is virtual, so that every net takes its activity from the bench,
# as in the logic power script.
proc alkrest_power {} {
    set period_ns 20.0
    set conversion_ns 100.0
    read_liberty $::env(ALKREST_TYPICAL)
    read_db $::env(ALKREST_ROUTED)
    read_spef $::env(ALKREST_PARASITICS)
    create_clock -name clk -period $period_ns

    # Load each output as the logic power script does
    set_load 0.005 [all_outputs]
    read_vcd -scope alkrest_ctrl_tb/dut $::env(ALKREST_ACTIVITY)
    report_activity_annotation

    # Check that the bench's clock runs at the reported rate
    set clock_activity [lindex [get_property [get_ports clk] activity] 0]
    set clock_expected [expr {2.0 / ($period_ns * 1e-9)}]
    if {abs($clock_activity - $clock_expected) > 0.02 * $clock_expected} {
        error "alkrest: clk toggles at [format %.4g $clock_activity] a second, expected [format %.4g $clock_expected]"
    }

    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts [format "routed_power_uw = %.3f" [expr {$total * 1e6}]]
    puts [format "routed_energy_per_conversion_pj = %.3f" [expr {$total * $conversion_ns * 1e-9 * 1e12}]]
}
