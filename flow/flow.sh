#!/usr/bin/env bash
# Alkrest logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
flow_logs=$build/logs/sky130hd/alkrest/base
flow_reports=$build/reports/sky130hd/alkrest/base
flow_results=$build/results/sky130hd/alkrest/base
mode=${1:-run}

export ALKREST_SDC=$root/flow/alkrest_ctrl.sdc
export ALKREST_SLOW=ss_n40C_1v60
export ALKREST_FAST=ff_100C_1v95
export ALKREST_NETLIST=$root/build/logic/alkrest_ctrl.v

fail() {
    echo "flow: error: $*" >&2
    exit 1
}

# Write a hook that calls one step of flow/flow_steps.tcl
write_hook() {
    printf 'source %s/flow/flow_steps.tcl\nalkrest_%s\n' "$root" "$1" > "$build/hooks/$1.tcl"
}

# Print the least value of one figure from report lines "NETLIST CORNER NAME VALUE"
worst() {
    local name=$1
    shift
    awk -v name="$name" '$3 == name { print $4 }' "$@" | sort -g | head -n 1
}

run_flow() {
    [ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
    [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
    [ -f "$ALKREST_NETLIST" ] || fail "$ALKREST_NETLIST is missing, run make logic"

    # Start from an empty folder
    rm -rf "$build"
    mkdir -p "$build/hooks"
    for step in post_synth pre_pdn post_pdn pad_tie_cells pre_cts post_cts post_final_report time_netlist power; do
        write_hook $step
    done

    # Run the stock flow to a routed layout
    echo "flow: placing and routing $ALKREST_NETLIST (log in build/flow/flow.log)"
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
        NUM_CORES="${FLOW_CORES:-2}" finish > "$build/flow.log" 2>&1 \
        || { tail -n 30 "$build/flow.log" >&2; fail "the stock flow failed"; }
    grep -q "alkrest: dont_touch 1 on 37 hand-placed cells" "$flow_logs/1_synth.log" \
        || fail "the dont_touch step did not run"

    # Time the simulated netlist with the same constraints
    echo "flow: timing the simulated netlist at $ALKREST_SLOW and $ALKREST_FAST"
    ALKREST_REPORT=$build/simulated_slack.rpt sta -no_init -exit "$build/hooks/time_netlist.tcl" \
        > "$build/simulated_timing.log" 2>&1 \
        || { tail -n 30 "$build/simulated_timing.log" >&2; fail "timing the simulated netlist failed"; }
}

# Read one number after "KEY": in a metrics file
metric() {
    grep -o "\"$1\": *-\?[0-9.eE+-]*" "$2" | head -n 1 | sed 's/.*: *//'
}

print_figures() {
    local routed=$flow_reports/alkrest_slack.rpt
    local simulated=$build/simulated_slack.rpt
    local route_metrics=$flow_logs/5_2_route.json
    local final_metrics=$flow_logs/6_report.json
    local report
    for report in "$routed" "$simulated" "$route_metrics" "$final_metrics"; do
        [ -s "$report" ] || fail "$report is missing or empty"
    done

    # Check that each slack report holds four finite slacks
    for report in "$routed" "$simulated"; do
        awk '$3 ~ /_slack_ns$/ && $4 ~ /^-?[0-9]+\.[0-9]+$/ && $4 > -1000 && $4 < 1000 { n++ }
             END { exit n != 4 }' "$report" || fail "$report does not hold four finite slacks"
    done

    # Show each corner of each netlist
    cat "$routed" "$simulated" | sed 's/^/flow: /'

    # Check the routed slacks against the flow's own worst-slack metrics
    local kind flow_value own_value
    for kind in setup hold; do
        flow_value=$(metric "finish__timing__${kind}__ws" "$final_metrics")
        own_value=$(worst ${kind}_slack_ns "$routed")
        [ -n "$flow_value" ] || fail "no finish__timing__${kind}__ws in $final_metrics"
        awk -v a="$flow_value" -v b="$own_value" 'BEGIN { exit (a - b > 0.001 || b - a > 0.001) }' \
            || fail "routed $kind slack $own_value differs from the flow's metric $flow_value"
    done

    local violations setup hold
    violations=$(metric detailedroute__route__drc_errors "$route_metrics")
    [[ $violations =~ ^[0-9]+$ ]] || fail "no routing violation count in $route_metrics"
    setup=$(worst setup_slack_ns "$routed" "$simulated")
    hold=$(worst hold_slack_ns "$routed" "$simulated")
    echo "route_violations = $violations"
    echo "setup_slack_ns = $setup"
    echo "hold_slack_ns = $hold"
}

run_power() {
    local activity=$root/build/logic/alkrest_ctrl.vcd
    for file in "$flow_results/6_final.odb" "$flow_results/6_final.spef" "$activity"; do
        [ -s "$file" ] || fail "$file is missing, run make flow and make logic-sim-gates"
    done
    echo "flow-power: routed logic, typical Liberty, 50 MHz, activity of the gate-level bench"
    ALKREST_TYPICAL=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
    ALKREST_ROUTED=$flow_results/6_final.odb ALKREST_PARASITICS=$flow_results/6_final.spef \
    ALKREST_ACTIVITY=$activity \
        openroad -no_init -exit "$build/hooks/power.tcl" > "$build/power.log" 2>&1 \
        || { tail -n 30 "$build/power.log" >&2; fail "the power report failed"; }
    grep -E "^Total|^routed_|annotated|unannotated" "$build/power.log"
}

case $mode in
    run) run_flow; print_figures ;;
    figures) print_figures ;;
    power) run_power ;;
    *) fail "unknown mode $mode (run, figures or power)" ;;
esac
