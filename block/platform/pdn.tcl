# Supply grid of the HatchSite rows

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 follow-pins on the cells' own 0.30 um rails at y = 0 and 3.36 of every row
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins

# The flops run their own Metal2 over their rails, so a via stack dropped onto a rail inside a
# cell shorts to it. The straps therefore sit over the tap_1 end caps, which hold no Metal2, with
# VDD over the left column and VSS over the right, one via a rail. An offset here places the
# strap's centre.
set block [ord::get_db_block]
set micron [expr { double([[ord::get_db_tech] getDbUnitsPerMicron]) }]
set core [$block getCoreArea]
set core_width [expr { ([$core xMax] - [$core xMin]) / $micron }]
set cap_centre [expr { [[[ord::get_db] findMaster tap_1] getWidth] / $micron / 2 }]

add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.64} -pitch [expr { 2 * $core_width }] \
  -offset $cap_centre -nets {VDD} -allow_out_of_core
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.64} -pitch [expr { 2 * $core_width }] \
  -offset [expr { $core_width - $cap_centre }] -nets {VSS} -allow_out_of_core
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1} -max_columns 1
