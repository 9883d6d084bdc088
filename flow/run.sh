#!/usr/bin/env bash
# Phenda calibration logic flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export PHENDA_ROOT=$root

# Run the stock flow from a clean folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS on phenda_cal in $work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/make.log" 2>&1; then
  echo "flow: ORFS failed, last lines of $work/make.log:" >&2
  tail -n 30 "$work/make.log" >&2
  exit 1
fi
echo "flow: ORFS done"
results=$work/results/ihp-sg13g2/phenda_cal/base
reports=$work/reports/ihp-sg13g2/phenda_cal/base

# Simulate the routed netlist and the RTL through the activity testbench
# The routed netlist runs on the kit's cell models without delays. Both runs must follow the same
# outputs edge by edge, so that the dumps show a real calibration and not a race of the
# zero-delay clock tree.
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
testbench=$root/flow/phenda_cal_activity_tb.sv
echo "flow: activity of the routed netlist in Icarus"
for design in gates rtl; do
  if [ "$design" = gates ]; then
    sources=("$results/6_final.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
  else
    sources=("$root/rtl/phenda_cal.sv")
  fi
  if ! iverilog -g2012 -Wno-timescale -s phenda_cal_activity_tb -o "$work/activity_$design.vvp" \
      "${sources[@]}" "$testbench" >"$work/activity_${design}_compile.log" 2>&1; then
    echo "flow: compiling the activity testbench on the $design failed, see $work/activity_${design}_compile.log" >&2
    exit 1
  fi
done
for window in search done; do
  for design in gates rtl; do
    if [ "$design" = gates ]; then vcd=$work/activity_$window.vcd; else vcd=$work/activity_rtl_$window.vcd; fi
    if ! vvp -n "$work/activity_$design.vvp" +window=$window +vcd="$vcd" +trace="$work/trace_${design}_$window.txt" \
        >"$work/activity_${design}_$window.log" 2>&1; then
      echo "flow: the $window window on the $design failed, see $work/activity_${design}_$window.log" >&2
      exit 1
    fi
  done
  if ! cmp "$work/trace_gates_$window.txt" "$work/trace_rtl_$window.txt"; then
    echo "flow: the routed netlist and the RTL differ in the $window window" >&2
    exit 1
  fi
  echo "flow: $window window, $(wc -l <"$work/trace_gates_$window.txt") edges alike in the routed netlist and the RTL"
done

# Time each corner in its own session
# The platform has one set of extraction rules, so the parasitics are scaled 11 percent up at slow and down at fast.
# Each activity window has a typical session of its own too, because a second dump read into one
# session would leave the pins that it misses at the first window's activity.
export PHENDA_ODB=$results/6_final.odb
export PHENDA_SDC=$root/flow/constraints.sdc
export PHENDA_OUT=$work
export RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
for entry in slow:slow_1p08V_125C:1.11: fast:fast_1p32V_m40C:0.89: typical:typ_1p20V_25C:1.00:search \
    typical:typ_1p20V_25C:1.00:done; do
  IFS=: read -r corner liberty scale window <<<"$entry"
  session=$corner${window:+_$window}
  echo "flow: figures at $corner${window:+, $window window}"
  if ! PHENDA_SESSION=$session PHENDA_CORNER=$corner PHENDA_WINDOW=$window \
      PHENDA_LIB=$lib/sg13g2_stdcell_$liberty.lib PHENDA_RC_SCALE=$scale \
      openroad -no_init -no_splash -exit "$root/flow/figures.tcl" >"$work/figures_$session.log" 2>&1; then
    echo "flow: OpenROAD failed at $session, see $work/figures_$session.log" >&2
    exit 1
  fi
  if grep -q "^\[ERROR\|^Error" "$work/figures_$session.log"; then
    echo "flow: errors at $session, see $work/figures_$session.log" >&2
    exit 1
  fi
done

# Check and print every figure
echo "flow: power at typical (1.20 V, 25 C) and 200 MHz from the routed netlist's activity, during the search and after done"
python3 "$root/flow/collect.py" "$reports/5_route_drc.rpt" "$work"/activity_{search,done}.rpt \
  "$work"/figures_{slow,fast,typical_search,typical_done}.txt
