#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/leywake_sequencer/base
logs=$work/logs/ihp-sg13g2/leywake_sequencer/base
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
typical_lib=$liberty/sg13g2_stdcell_typ_1p20V_25C.lib

# check the tools
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: error: $tool is not installed" >&2; exit 1; }
done
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: error: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# use at most two cores
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# run the whole flow afresh
rm -rf "$work"
mkdir -p "$work"
echo "flow: ORFS on $cores cores in $work"
SECONDS=0
cpu_before=$(awk '{print $14 + $15 + $16 + $17}' "/proc/$$/stat")
# Run ORFS as a make of its own: a parent make's job server and flags, as in make test, break its rules.
if ! (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" >"$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: error: the flow failed, its log is $work/flow.log" >&2
  exit 1
fi
cpu=$(awk -v ticks="$(getconf CLK_TCK)" -v before="$cpu_before" \
  '{printf "%.0f", ($14 + $15 + $16 + $17 - before) / ticks}' "/proc/$$/stat")
echo "flow: done in $SECONDS s of wall time and $cpu s of CPU"

# time each corner in a session of its own
for corner in slow fast; do
  file=${corner}_lib
  echo "flow: timing at the $corner corner"
  FLOW_RESULTS=$results FLOW_LIBERTY=${!file} \
    openroad -no_init -no_splash -exit flow/slack.tcl >"$work/slack_$corner.log" 2>&1 \
    || { echo "flow: error: timing at the $corner corner failed, see $work/slack_$corner.log" >&2; exit 1; }
done

# list the placed cells
echo "flow: listing the placed cells"
FLOW_RESULTS=$results FLOW_INSTANCES=$work/instances.txt \
  openroad -no_init -no_splash -exit flow/cells.tcl >"$work/cells.log" 2>&1 \
  || { echo "flow: error: the cell list failed, see $work/cells.log" >&2; exit 1; }

# print the figures
python3 flow/figures.py \
  --route-metrics "$logs/5_2_route.json" \
  --slow-timing "$work/slack_slow.log" --fast-timing "$work/slack_fast.log" \
  --instances "$work/instances.txt" \
  --slow-liberty "$slow_lib" --fast-liberty "$fast_lib" --typical-liberty "$typical_lib"
