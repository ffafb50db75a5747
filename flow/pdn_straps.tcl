# M5 straps of the least width over the M1 rails, one via stack V1..V4 at each crossing of a
# rail and a strap of its net; every cut as wide as the metal across it (the kit's deck, AUX.2)
# (nm; the database unit is 1 nm)
set block [ord::get_db_block]
set tech [ord::get_db_tech]
if {[$block getDbUnitsPerMicron] != 1000} { error "pdn_straps: database unit is not 1 nm" }
foreach l {M1 V1 M2 V2 M3 V3 M4 V4 M5} { set layer($l) [$tech findLayer $l] }

# one stack, centred on the strap's axis and the rail's axis
proc stack_via {name shapes} {
  upvar block block layer layer
  set via [odb::dbVia_create $block $name]
  foreach {l x1 y1 x2 y2} $shapes { odb::dbBox_create $via $layer($l) $x1 $y1 $x2 $y2 }
  return $via
}
set vias [list \
  [stack_via sib_v12 {M1 -9 -9 9 9   V1 -9 -9 9 9   M2 -19 -9 19 9}] \
  [stack_via sib_v23 {M2 -19 -9 19 9 V2 -9 -9 9 9   M3 -9 -19 9 19}] \
  [stack_via sib_v34 {M3 -9 -19 9 19 V3 -9 -12 9 12 M4 -36 -12 60 12}] \
  [stack_via sib_v45 {M4 -36 -12 60 12 V4 -12 -12 12 12 M5 -12 -12 12 12}]]
# V1: the rail's height (V1.M2.AUX.2), M2 38 long for its least area (666 nm2) and the 5 nm
# end cap; V2: M3 as wide as it (V2.M3.AUX.2), 38 high; V3: 24 high as M4 (V3.M4.AUX.2),
# 5 nm inside M3 above and below; M4: 11 nm or more past V3 and V4, 96 long for its least
# area (2000 nm2), ends on the 24 nm grid (M4.AUX.1); V4: as wide as the strap (V4.M5.AUX.2)

set core [$block getCoreArea]
set cx0 [$core xMin]; set cx1 [$core xMax]; set cy0 [$core yMin]; set cy1 [$core yMax]
set row_h 270
# strap: 24 wide on an M5 track (centre 12 + 48 k), its ends on the 24 nm grid (M5.AUX.1)
set w 24
set y0 [expr {($cy0 - 9) / 24 * 24}]
set y1 [expr {($cy1 + 9 + 23) / 24 * 24}]
# pairs VDD, VSS 96 apart (spacing 72, a wide M5's); a pair every 56 tracks (2.688 um)
set pitch [expr {56 * 48}]
set first [expr {(($cx0 + 300 - 12) / 48) * 48 + 12}]

set nets [dict create VDD [$block findNet VDD] VSS [$block findNet VSS]]
foreach n {VDD VSS} {
  set net [dict get $nets $n]
  if {$net eq "NULL" || $net eq ""} { error "pdn_straps: no net $n" }
  set sw($n) [odb::dbSWire_create $net ROUTED]
}
# the bottom rail (row 0's south edge) is VSS, the next VDD, alternately
set nrails [expr {($cy1 - $cy0) / $row_h + 1}]
set straps 0
set stacks 0
for {set xc $first} {$xc + 96 + $w / 2 <= $cx1} {incr xc $pitch} {
  foreach n {VDD VSS} dx {0 96} parity {1 0} {
    set x [expr {$xc + $dx}]
    odb::dbSBox_create $sw($n) $layer(M5) [expr {$x - $w / 2}] $y0 [expr {$x + $w / 2}] $y1 STRIPE
    incr straps
    for {set i $parity} {$i < $nrails} {incr i 2} {
      set yr [expr {$cy0 + $i * $row_h}]
      foreach via $vias { odb::dbSBox_create $sw($n) $via $x $yr NONE }
      incr stacks
    }
  }
}
# the block's supply pins: its straps on M5
foreach n {VDD VSS} {
  set net [dict get $nets $n]
  set bterm [$block findBTerm $n]
  if {$bterm eq "NULL" || $bterm eq ""} { set bterm [odb::dbBTerm_create $net $n] }
  $bterm setIoType INOUT
  $bterm setSigType [expr {$n eq "VDD" ? "POWER" : "GROUND"}]
  $bterm setSpecial
  foreach box [$sw($n) getWires] {
    if {[$box isVia]} continue
    if {[$box getTechLayer] ne $layer(M5)} continue
    set pin [odb::dbBPin_create $bterm]
    odb::dbBox_create $pin $layer(M5) [$box xMin] [$box yMin] [$box xMax] [$box yMax]
    $pin setPlacementStatus FIRM
  }
}
puts "pdn_straps: $straps straps, $stacks via stacks"
