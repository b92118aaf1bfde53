#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# ctrl_flow.sh  the wake-up controller through the stock OpenROAD flow
#-------------------------------------------------------------------------------
# Runs ORFS for sg13g2 on flow/config.mk with all output in the run folder,
# then times the routed netlist with its SPEF in OpenSTA, one corner at a time
# (the kit's slow and fast Liberty), with flow/constraint.sdc and propagated
# clocks. Prints route_violations, setup_slack_ns and hold_slack_ns.
set -euo pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
out=${SIGNOFF_DIR:-build/ctrl_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(pwd)
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "ctrl_flow: $*" >&2; exit 1; }

#-------------------------------------------------------------------------------
# Flow
#-------------------------------------------------------------------------------
# A fresh run each time; two threads.
rm -rf "$out"/{logs,objects,reports,results}
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  FLOW_VARIANT=base NUM_CORES=2 > "$out/flow.log" 2>&1 || {
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped (log: $out/flow.log)"
}
echo "ctrl_flow: flow finished in $((SECONDS - start)) s"

run=ihp-sg13g2/pumod_ctrl/base
results=$out/results/$run
# The DRC report is empty when the route is clean.
for f in "$results/6_final.v" "$results/6_final.spef" "$out/logs/$run/5_2_route.log"; do
  [ -s "$f" ] || fail "missing $f"
done
[ -f "$out/reports/$run/5_route_drc.rpt" ] || fail "missing the DRC report of detailed routing"

#-------------------------------------------------------------------------------
# Violations after detailed routing
#-------------------------------------------------------------------------------
# The router's last count, which the DRC report must agree with.
violations=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' \
  "$out/logs/$run/5_2_route.log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in the detailed route log"
listed=$(grep -c '^ *violation type' "$out/reports/$run/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] ||
  fail "the route log counts $violations violations, its DRC report lists $listed"

#-------------------------------------------------------------------------------
# Timing, one corner at a time
#-------------------------------------------------------------------------------
cat > "$out/corner.tcl" << 'EOF'
set corner $::env(CTRL_CORNER)
set dir $::env(CTRL_DIR)
read_liberty $::env(CTRL_LIB)
read_verilog $::env(CTRL_NETLIST)
link_design pumod_ctrl
read_spef $::env(CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
set_cmd_units -time ns
# the constraints as the timer holds them, to check the derate
write_sdc $dir/$corner.sdc
# every driver's net annotated (a clock-tree dummy load drives no net)
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
  if {[regexp {^ +(\S+)$} $line -> pin]
      && [get_nets -quiet -of_objects [get_pins $pin]] ne "NULL"} {
    puts "Error: net of $pin has no parasitics"
  }
}
report_checks -path_delay max -fields {slew cap fanout} -digits 4 > $dir/${corner}_setup.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 4 > $dir/${corner}_hold.rpt
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
EOF

setup=
hold=
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  CTRL_CORNER=$corner CTRL_DIR=$out CTRL_LIB=$lib/sg13g2_stdcell_$corner.lib \
  CTRL_NETLIST=$results/6_final.v CTRL_SPEF=$results/6_final.spef \
  CTRL_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -threads 1 -exit "$out/corner.tcl" > "$out/$corner.log" 2>&1 || {
    cat "$out/$corner.log" >&2
    fail "OpenSTA stopped at $corner"
  }
  if grep -E '^(Error|Warning)' "$out/$corner.log" >&2; then
    fail "OpenSTA complained at $corner ($out/$corner.log)"
  fi
  grep -q -E '^set_timing_derate -early 0\.9500$' "$out/$corner.sdc" &&
    grep -q -E '^set_timing_derate -late 1\.0500$' "$out/$corner.sdc" ||
    fail "the 5 % derate is not applied at $corner ($out/$corner.sdc)"
  s=$(sed -n 's/^setup \(-\?[0-9.]*\)$/\1/p' "$out/$corner.log")
  h=$(sed -n 's/^hold \(-\?[0-9.]*\)$/\1/p' "$out/$corner.log")
  [[ $s =~ ^-?[0-9]+\.[0-9]+$ && $h =~ ^-?[0-9]+\.[0-9]+$ ]] ||
    fail "no slack read at $corner ($out/$corner.log)"
  echo "ctrl_flow: $corner: setup slack $s ns, hold slack $h ns"
  setup=$(awk -v a="$s" -v b="${setup:-$s}" 'BEGIN { print (a < b) ? a : b }')
  hold=$(awk -v a="$h" -v b="${hold:-$h}" 'BEGIN { print (a < b) ? a : b }')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
