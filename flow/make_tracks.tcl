# the platform's routing tracks, then M2's again without its track on the cells' rails (y = 0
# of each 270 nm row), where the straps' V1-V2 stacks stand (flow/pdn_straps.tcl)
source $::env(PLATFORM_DIR)/openRoad/make_tracks.tcl
set m2 [[ord::get_db_tech] findLayer M2]
odb::dbTrackGrid_destroy [[ord::get_db_block] findTrackGrid $m2]
foreach y {0.045 0.081 0.117 0.153 0.189 0.225} {
  make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset $y -y_pitch 0.270
}
