#!/bin/sh
# The stock OpenROAD-flow-scripts flow of chop_ctrl (synth, floorplan, place, cts, route, finish
# and the platform's final KLayout DRC), then OpenSTA on the routed design at the kit's slow and
# fast corners with the flow's extracted parasitics and a 5 % derate.
# Everything is written under build/flow; FLOW_HOME defaults to /opt/orfs/flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

test -f "$flow_home/Makefile" || { echo "no OpenROAD-flow-scripts at $flow_home" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work/home"
cd "$work"
# KLayout and Yosys keep settings under HOME, which CI leaves empty
export HOME=$work/home

# One core; the tools write their side files into the working folder, so it is build/flow
status=0
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 \
  synth floorplan place cts route finish drc > flow.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 30 flow.log >&2
  echo "the OpenROAD flow stopped (make exited with $status); see build/flow/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/chop_ctrl/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  LIBERTY=$lib/sg13g2_stdcell_$corner.lib RESULTS=$results REPORT=$work/sta_${corner%%_*}.rpt \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_${corner%%_*}.log" 2>&1 || {
    tail -n 20 "$work/sta_${corner%%_*}.log" >&2
    echo "OpenSTA failed at $corner" >&2
    exit 1
  }
done
