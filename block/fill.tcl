# Fill the routed rows with tap_1, since the library has no fill cell yet.
#
# A gap between two cells splits the NWell, and each island with no tie fails LU.a and floats in LVS.
# tap_1 is two sites wide, so it goes into every gap of two sites or more, from the left. A gap of
# one site may be left at the right end of a gap, and there the 0.31 um NWell overhangs of the
# cells on either side overlap. filler_placement can't do this, because it stops on any gap that
# its masters can't fill exactly (DPL-0002).
set block [ord::get_db_block]
set master [[ord::get_db] findMaster tap_1]
set tap_width [$master getWidth]
set filled 0

foreach row [$block getRows] {
  set box [$row getBBox]
  set y [$box yMin]
  set spans {}
  foreach inst [$block getInsts] {
    set placed [$inst getBBox]
    if { [$placed yMin] == $y } {
      lappend spans [list [$placed xMin] [$placed xMax]]
    }
  }
  lappend spans [list [$box xMax] [$box xMax]]

  set x [$box xMin]
  foreach span [lsort -integer -index 0 $spans] {
    while { [lindex $span 0] - $x >= $tap_width } {
      set inst [odb::dbInst_create $block $master "fill_tap_$filled"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr filled
      incr x $tap_width
    }
    set x [expr { max($x, [lindex $span 1]) }]
  }
}

global_connect
puts "hatch_block: $filled tap_1 placed as fill"
