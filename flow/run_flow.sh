#!/usr/bin/env bash
# Trim search flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
derate_pct=5
design=sky130hd/trim_search/base
results=$work/results/$design
reports=$work/reports/$design
start=$SECONDS

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) fail "work folder $work is inside the sources, use one under build" ;;
esac
mkdir -p "$work"
for tool in make openroad yosys; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# Clear the last run, leaving others' files in the folder
rm -rf "$work"/{logs,objects,reports,results} "$work"/{flow.log,post_cts.tcl,time_routed.tcl}
rm -f "$work"/{slow,fast}{.log,.spef,_setup.rpt,_hold.rpt,_check.rpt,_antennas.rpt}

# Repair with the built tree after CTS
cat > "$work/post_cts.tcl" << 'EOF'
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

# Run the stock flow through routing
echo "run_flow: stock flow through routing in $work"
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }
[ -s "$results/5_route.odb" ] || fail "no routed database"
echo "run_flow: routed in $((SECONDS - start)) s"

# Count router violations
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
drc_count=$(grep -c 'violation type' "$drc_report" || true)
route_log=$(ls "$work"/logs/$design/5_2_route.log 2> /dev/null) || fail "no detailed-route log"
grep -q 'Number of violations = ' "$route_log" || fail "no violation count in $route_log"
final_count=$(grep 'Number of violations = ' "$route_log" | tail -n 1 | sed 's/.*= *//; s/\.$//')
[ "$final_count" -eq "$drc_count" ] || fail "DRC report has $drc_count violations, router log $final_count"
echo "run_flow: router violations $drc_count"

# Time one corner at a time
cat > "$work/time_routed.tcl" << 'EOF'
read_db $::env(RESULTS)/5_route.odb
read_liberty $::env(LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER).spef
read_spef $::env(CORNER).spef

set derate [expr {$::env(DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
puts "derate_pct $::env(DERATE_PCT)"

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(CORNER)_hold.rpt
# Leave out rst_n's missing input delay, which its false path intends
check_setup -verbose -no_clock -multiple_clock -unconstrained_endpoints -loops -generated_clocks \
    > $::env(CORNER)_check.rpt
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
puts "antenna_violations [check_antennas -report_file $::env(CORNER)_antennas.rpt]"
EOF

for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(make -s -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$variable" |
        awk -v name="$variable:" '$1 == name { print $2 }')
    [ -f "$liberty" ] || fail "no $corner Liberty in the config"
    echo "run_flow: timing the $corner corner with $(basename "$liberty")"
    (cd "$work" && RESULTS=$results SDC=$root/flow/trim_search.sdc CORNER=$corner DERATE_PCT=$derate_pct LIBERTY=$liberty \
        RCX_RULES=$flow_home/platforms/sky130hd/rcx_patterns.rules \
        openroad -no_init -threads 1 -exit time_routed.tcl > "$corner.log" 2>&1) \
        || { tail -n 20 "$work/$corner.log" >&2; fail "timing failed at $corner"; }
    if grep -q '^\[ERROR' "$work/$corner.log"; then
        fail "errors in $work/$corner.log"
    fi
    if [ -s "$work/${corner}_check.rpt" ]; then
        fail "check_setup found problems at $corner, see $work/${corner}_check.rpt"
    fi
done

# Take the worst of both corners
read_figure() {
    local corner value worst=
    for corner in slow fast; do
        value=$(awk -v name="$1" '$1 == name { print $2 }' "$work/$corner.log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $work/$corner.log"
        awk -v x="$value" 'BEGIN { exit !(x > -1e6 && x < 1e6) }' || fail "$1 is $value at $corner, no constrained path"
        if [ -z "$worst" ] || awk -v x="$value" -v y="$worst" 'BEGIN { exit !(x < y) }'; then
            worst=$value
        fi
    done
    echo "$worst"
}
setup_slack=$(read_figure setup_slack)
hold_slack=$(read_figure hold_slack)
applied_pct=$(read_figure derate_pct)
antenna_count=0
for corner in slow fast; do
    count=$(awk '$1 == "antenna_violations" { print $2 }' "$work/$corner.log")
    [[ $count =~ ^[0-9]+$ ]] || fail "no antenna count in $work/$corner.log"
    antenna_count=$((count > antenna_count ? count : antenna_count))
done

echo "run_flow: done in $((SECONDS - start)) s"
printf 'setup_slack_ns = %.3f\n' "$setup_slack"
printf 'hold_slack_ns = %.3f\n' "$hold_slack"
echo "derate_pct = $applied_pct"
echo "route_violations = $((drc_count + antenna_count))"
