#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/lo_ctrl/base
threads=${FLOW_THREADS:-2}
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module, for the fill and the kit's LVS deck}"

# The stock flow tracks the RTL but not its settings, so a changed setting starts the run again.
if [ -f "$results/6_final.gds" ] && [ -n "$(find "$root/flow/orfs" -newer "$results/6_final.gds")" ]; then
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/lvs"
fi
mkdir -p "$work/lvs"

# STOCK FLOW
stock() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" NUM_CORES="$threads" "$@"
}
stock synth floorplan place cts route finish

# DENSITY FILL
# The kit's filler fills only inside a seal ring, so fill.py lends the block one while the macros run.
# finish copies the merged GDS to 6_final.gds on every call, so the fill starts from the merged GDS
# each time. The DRC call must keep the filled GDS as it is, and an old-assumed GDS no longer
# triggers DRC, so its report is removed first.
"$PYTHON_EXE" "$root/flow/fill.py" "$results/6_1_merged.gds" --output "$results/6_final.gds" \
  > "$work/fill.log" 2>&1 || { cat "$work/fill.log"; exit 1; }
rm -f "$work/reports/ihp-sg13g2/lo_ctrl/base/6_drc.lyrdb"

stock --assume-old="$results/6_final.gds" drc

# The fill cells include decaps, which are transistors in the GDS, so the CDL must list the fill cells too.
stock run RUN_SCRIPT="$root/flow/orfs/cdl.tcl" RUN_LOG_NAME_STEM=6_cdl

# LVS
# The flow's own lvs target fails as installed, so the kit's deck compares the GDS with the flow's CDL.
# A mismatch still leaves its database for the flow bench, which judges it.
if [ ! -f "$work/lvs/run/6_final.lvsdb" ] || [ "$results/6_final.gds" -nt "$work/lvs/run/6_final.lvsdb" ]; then
  cat "$results/6_final.cdl" "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" \
    > "$work/lvs/lo_ctrl.cdl"
  rm -rf "$work/lvs/run"
  "$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$results/6_final.gds" --netlist="$work/lvs/lo_ctrl.cdl" --run_dir="$work/lvs/run" \
    --topcell=lo_ctrl --run_mode=deep > "$work/lvs/lvs.log" 2>&1 || echo "flow: LVS exited with $?, see $work/lvs/lvs.log"
fi
