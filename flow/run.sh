#!/usr/bin/env bash
# the stock flow on rtl/sar_logic.sv and its klayout drc, then the routed netlist's activity and power;
# all work under WORK
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME names the OpenROAD flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_logic/base
reports=$work/reports/ihp-sg13g2/sar_logic/base
# a clean run: no stage is taken from an earlier one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/activity"
mkdir -p "$work"

# a make above this script (make test runs the configurations in parallel) passes its -j and jobserver down, and
# the flow's stages then race for their inputs
unset MAKEFLAGS MFLAGS MAKELEVEL
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish drc

mkdir -p "$work/activity"
cd "$work/activity"
iverilog -g2012 -I "$root/tests/logic" -o activity.vvp "$root/flow/activity_tb.sv" "$results/6_final.v" \
  "$platform/verilog/sg13g2_stdcell.v" 2> iverilog.log || { cat iverilog.log >&2; exit 1; }
vvp -n activity.vvp > "$reports/6_activity.rpt"

TYP_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib RESULTS=$results REPORTS=$reports \
  VCD=$work/activity/activity.vcd LOGIC_SDC=$root/flow/constraint.sdc \
  openroad -no_init -no_splash -exit "$root/flow/power.tcl" > "$work/activity/power.log"
