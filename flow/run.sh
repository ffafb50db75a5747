#!/usr/bin/env bash
# flow/run.sh OUT_DIR [--deck]: sib_ctrl through the kit's flow, with the power grid of
# flow/pdn.tcl and flow/pdn_straps.tcl, to a routed block, then the routed netlist, one SDF per
# corner, each corner's timing and the router's DRC report under OUT_DIR; with --deck, then the
# kit's KLayout DRC deck (about 21 minutes on one core here)
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ] || { [ $# -eq 2 ] && [ "$2" != "--deck" ]; }; then
  echo "usage: flow/run.sh OUT_DIR [--deck]" >&2
  exit 2
fi
export NUM_CORES=${NUM_CORES:-2}
# shellcheck source=flow/orfs_env.sh
. "$(dirname "$0")/orfs_env.sh" "$1"

# RTL to routed block, GDS
"${orfs[@]}" finish

res=$(var RESULTS_DIR)
rep=$(var REPORTS_DIR)
cp "$res/6_final.v" "$out/sib_ctrl.v"
cp "$rep/5_route_drc.rpt" "$out/route_drc.rpt"

# each corner alone in its own session: the slow for setup, the fast for hold, the typical
# for power; the routed database, the flow's extraction and the committed SDC
sta_at() {
  SIB_ODB="$res/6_final.odb" SIB_SPEF="$res/6_final.spef" SIB_SDC="$here/sib_ctrl.sdc" \
  SIB_LIBS="$(var "$2")" SIB_SDF="$3" \
    openroad -no_splash -no_init -exit "$here/sta.tcl" > "$out/timing_$1.rpt" 2>&1
}
sta_at slow WC_NLDM_LIB_FILES "$out/sib_ctrl_slow.sdf"
sta_at fast BC_NLDM_LIB_FILES "$out/sib_ctrl_fast.sdf"
sta_at typical TC_NLDM_LIB_FILES ""

[ "${2:-}" = "--deck" ] || exit 0

# the platform's KLayout deck, its rules as they are, in a run-time copy: NUM_CORES threads
# (the deck asks for 8; this block is one 1 mm tile, so one thread works) and tiled (its
# hierarchical mode had not passed one rule of the gate layers after 12 minutes here). The
# tile stays the deck's 1 mm: GATE.AUX.2 sizes the gate layer by 1 mm, which a smaller tile
# takes in whole again (two tiles had not passed that rule after 14 minutes; one tile, 13 s)
"$here/deck_copy.sh" "$(var KLAYOUT_DRC_FILE)" "$WORK_HOME/asap7_drc.lydrc" "$NUM_CORES"
"${orfs[@]}" drc KLAYOUT_DRC_FILE="$WORK_HOME/asap7_drc.lydrc"
cp "$rep/6_drc.lyrdb" "$out/klayout_drc.lyrdb"
cp "$rep/6_drc_count.rpt" "$out/klayout_drc_count.rpt"
