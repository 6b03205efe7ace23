# Tap columns and VBN strap sites
#
# weft_tap stands at both ends of every row and every WEFT_TAP_PITCH sites between,
# so that the columns line up over the rows. Beside each column a weft_fill_2 keeps the
# VBN track clear, where pdn.tcl lands the VBN strap's via stack. The pitch must leave
# room for weft_bias (105 sites) between two columns.
set tap_pitch 120
set block [ord::get_db_block]
set db [ord::get_db]
set tap [$db findMaster weft_tap]
set spacer [$db findMaster weft_fill_2]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set tap_sites [expr {[$tap getWidth] / $site_width}]
set spacer_sites [expr {[$spacer getWidth] / $site_width}]

proc weft_fixed {block master name x y orient} {
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

set index 0
foreach row [$block getRows] {
  set origin [$row getOrigin]
  set x0 [lindex $origin 0]
  set y0 [lindex $origin 1]
  set sites [$row getSiteCount]
  set orient [$row getOrient]
  if {$sites < 2 * ($tap_sites + $spacer_sites)} {
    error "tapcell: row [$row getName] has $sites sites, too few for two tap columns"
  }

  set columns {}
  for {set site 0} {$site + $tap_sites + $spacer_sites <= $sites - $tap_sites - $spacer_sites} {incr site $tap_pitch} {
    lappend columns $site
  }
  foreach site $columns {
    weft_fixed $block $tap "TAP_${index}_$site" [expr {$x0 + $site * $site_width}] $y0 $orient
    weft_fixed $block $spacer "VBNSITE_${index}_$site" \
      [expr {$x0 + ($site + $tap_sites) * $site_width}] $y0 $orient
  }

  # the right end, mirrored in order so the tap closes the row
  set site [expr {$sites - $tap_sites}]
  weft_fixed $block $tap "TAP_${index}_$site" [expr {$x0 + $site * $site_width}] $y0 $orient
  set site [expr {$sites - $tap_sites - $spacer_sites}]
  weft_fixed $block $spacer "VBNSITE_${index}_$site" [expr {$x0 + $site * $site_width}] $y0 $orient
  incr index
}
puts "tapcell: [llength $columns] tap columns a row and one at the right end, pitch $tap_pitch sites"
