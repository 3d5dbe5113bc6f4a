#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: required tool '$tool' is missing" >&2; exit 1; }
done

root=$PWD
work=$root/build/flow
cores=${FLOW_CORES:-1}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Every run starts clean, so that no stage is taken from an older netlist.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# STOCK FLOW
# Synthesis to the routed and filled block, then KLayout's DRC of its GDS. The flow's own LVS is
# left out, as it fails as installed.
"${orfs[@]}" finish > "$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; echo "flow: the stock flow failed (build/flow/flow.log)" >&2; exit 1; }
"${orfs[@]}" drc > "$work/drc.log" 2>&1 ||
  { tail -n 30 "$work/drc.log" >&2; echo "flow: KLayout DRC failed (build/flow/drc.log)" >&2; exit 1; }

# TIMING AT EACH CORNER
# One corner loaded at a time, on the routed block with its extracted parasitics. The report ends
# with a marker, so that a session that stops half-way leaves a report that fails to parse.
results=$work/results/sky130hd/dubcol_logic/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/sta.tcl" <<'TCL'
proc section {name} {
  set report [open $::env(REPORT) a]
  puts $report "== $name"
  close $report
}
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
close [open $::env(REPORT) w]
section "corner $::env(CORNER) [file tail $::env(LIBERTY)]"
section "worst slack"
report_worst_slack -max -digits 4 >> $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)
section "check_setup"
check_setup -verbose >> $::env(REPORT)
section "violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)
section "end"
report_checks -path_delay min_max -format full_clock_expanded
TCL
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
    REPORT=$work/sta_$corner.rpt openroad -no_init -no_splash -exit "$work/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 ||
    { tail -n 20 "$work/sta_$corner.log" >&2; echo "flow: timing at the $corner corner failed" >&2; exit 1; }
done

echo "flow: $(( $(date +%s) - start )) s on $cores core(s)" > "$work/runtime.txt"
