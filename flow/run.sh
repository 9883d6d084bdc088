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

# Time each corner in its own session
# The platform has one set of extraction rules, so the parasitics are scaled 11 percent up at slow and down at fast.
export PHENDA_ODB=$results/6_final.odb
export PHENDA_SDC=$root/flow/constraints.sdc
export PHENDA_OUT=$work
export RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
for entry in slow:slow_1p08V_125C:1.11 fast:fast_1p32V_m40C:0.89 typical:typ_1p20V_25C:1.00; do
  IFS=: read -r corner liberty scale <<<"$entry"
  echo "flow: figures at $corner"
  if ! PHENDA_CORNER=$corner PHENDA_LIB=$lib/sg13g2_stdcell_$liberty.lib PHENDA_RC_SCALE=$scale \
      openroad -no_init -no_splash -exit "$root/flow/figures.tcl" >"$work/figures_$corner.log" 2>&1; then
    echo "flow: OpenROAD failed at $corner, see $work/figures_$corner.log" >&2
    exit 1
  fi
  if grep -q "^\[ERROR\|^Error" "$work/figures_$corner.log"; then
    echo "flow: errors at $corner, see $work/figures_$corner.log" >&2
    exit 1
  fi
done

# Check and print every figure
echo "flow: power at typical (1.20 V, 25 C) and 200 MHz, in the search (cmp_out 0.5 transitions a cycle) and after done"
python3 "$root/flow/collect.py" "$reports/5_route_drc.rpt" "$work"/figures_{slow,fast,typical}.txt
