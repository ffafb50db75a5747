#!/usr/bin/env bash
# flow/pdn_check.sh OUT_DIR: the power grid alone against the kit's DRC deck. sib_ctrl through
# the kit's flow to its floorplan (synthesis, rows, tap cells, flow/pdn.tcl, flow/pdn_straps.tcl),
# the floorplan streamed with the kit's cell GDS, then the kit's KLayout deck on it (about two
# minutes on one core). Prints pdn_drc_markers; fails when the deck marks anything.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/pdn_check.sh OUT_DIR" >&2
  exit 2
fi
export NUM_CORES=1
# shellcheck source=flow/orfs_env.sh
. "$(dirname "$0")/orfs_env.sh" "$1"

"${orfs[@]}" floorplan > "$out/floorplan.log" 2>&1 \
  || { tail -n 20 "$out/floorplan.log"; echo "pdn_check: the flow stopped before its floorplan"; exit 1; }
res=$(var RESULTS_DIR)
obj=$(var OBJECTS_DIR)
"${orfs[@]}" "$obj/klayout.lyt" >> "$out/floorplan.log" 2>&1

# the deck's copy holds the rows' tap cells and the grid: the logic's cells are not placed yet,
# and the tie cells the floorplan adds stand wherever it put them before placement
cat > "$out/write_def.tcl" <<EOF
read_db $res/2_floorplan.odb
foreach i [[ord::get_db_block] getInsts] {
  if {![string match TAPCELL* [[\$i getMaster] getName]]} { odb::dbInst_destroy \$i }
}
write_def $out/floorplan.def
EOF
openroad -no_splash -no_init -exit "$out/write_def.tcl" > "$out/write_def.log" 2>&1
# shellcheck disable=SC2046
klayout -zz -rd design_name=sib_ctrl -rd in_def="$out/floorplan.def" \
  -rd in_files="$(var GDS_FILES)" -rd seal_file="" -rd out_file="$out/floorplan.gds" \
  -rd tech_file="$obj/klayout.lyt" -rd layer_map="$(var GDS_LAYER_MAP)" \
  -r "$FLOW_HOME/util/def2stream.py" > "$out/stream.log" 2>&1
[ -s "$out/floorplan.gds" ] || { echo "pdn_check: no GDS of the floorplan (stream.log)"; exit 1; }

"$here/deck_copy.sh" "$(var KLAYOUT_DRC_FILE)" "$out/asap7_drc.lydrc" 1
rm -f "$out/pdn_drc.lyrdb"
klayout -zz -rd in_gds="$out/floorplan.gds" -rd report_file="$out/pdn_drc.lyrdb" \
  -r "$out/asap7_drc.lydrc" > "$out/deck.log" 2>&1
[ -s "$out/pdn_drc.lyrdb" ] || { echo "pdn_check: the deck wrote no report (deck.log)"; exit 1; }
n=$(grep -c "<value>" "$out/pdn_drc.lyrdb" || true)
echo "pdn_drc_markers = $n"
if [ "$n" -ne 0 ]; then
  echo "power grid: $n DRC markers on the floorplan (report: pdn_drc.lyrdb)"
  exit 1
fi
echo "pdn_check: the floorplan and its grid pass the deck"
