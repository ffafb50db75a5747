# supplies
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# the cells' own M1 rails only; the M5 straps and their via stacks are drawn after pdngen by
# flow/pdn_straps.tcl, since pdngen's vias are narrower than its stripes (the deck's AUX.2
# rules) and it has none for an M5 strap of the least width
define_pdn_grid -name {top} -voltage_domains {CORE}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
