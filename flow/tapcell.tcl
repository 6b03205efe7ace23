# Tap columns and VBN strap sites
#
# weft_tap stands at both ends of every row and every WEFT_TAP_PITCH sites between,
# so that the columns line up over the rows. Beside each column a weft_fill_2 keeps the
# VBN track clear, where pdn.tcl lands the VBN strap's via stack. The pitch must leave
# room for weft_bias (112 sites) between two columns.
#
# A cell wider than that room (flow/wide_cells.tcl) carries VBN strap sites of its own,
# one pitch apart. Each such instance is placed here, fixed, in a row of its own from the
# second row up, with its first strap site on the second column of the row, so that its
# strap sites fall on the columns it covers, and those columns are left out of its row.
source [file join $::env(WEFT_ROOT) flow wide_cells.tcl]
set tap_pitch 120
set block [ord::get_db_block]
set db [ord::get_db]
set tap [$db findMaster weft_tap]
set spacer [$db findMaster weft_fill_2]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
set tap_sites [expr {[$tap getWidth] / $site_width}]
set spacer_sites [expr {[$spacer getWidth] / $site_width}]

proc weft_fixed_inst {inst x y orient} {
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

proc weft_fixed {block master name x y orient} {
  weft_fixed_inst [odb::dbInst_create $block $master $name] $x $y $orient
}

set rows [$block getRows]
set spacer_centre [expr {$tap_sites + $spacer_sites / 2}]
set covered [dict create]
set wide_row 1
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![dict exists $weft_wide_cells [$master getName]]} {
    continue
  }
  set offsets [dict get $weft_wide_cells [$master getName]]
  foreach first [lrange $offsets 0 end-1] next [lrange $offsets 1 end] {
    if {$next - $first != $tap_pitch} {
      error "tapcell: the strap sites of [$master getName] are not $tap_pitch sites apart"
    }
  }
  if {$wide_row >= [llength $rows]} {
    error "tapcell: no row left for [$inst getName]"
  }
  set row [lindex $rows $wide_row]
  set origin [$row getOrigin]
  set sites [$row getSiteCount]
  set width [expr {[$master getWidth] / $site_width}]
  set left [expr {$tap_pitch + $spacer_centre - [lindex $offsets 0]}]
  set right [expr {$left + $width}]
  set last [expr {$tap_pitch * [llength $offsets]}]
  # clear of the column before its first strap site, of the one after its last, and of
  # the row's right end
  if {$left < $tap_sites + $spacer_sites || $right > $last + $tap_pitch
      || $right > $sites - $tap_sites - $spacer_sites} {
    error "tapcell: [$inst getName] from site $left to $right does not fit between the columns of row [$row getName]"
  }
  weft_fixed_inst $inst [expr {[lindex $origin 0] + $left * $site_width}] [lindex $origin 1] \
    [$row getOrient]
  set columns {}
  foreach offset $offsets {
    lappend columns [expr {$left + $offset - $spacer_centre}]
  }
  dict set covered $wide_row $columns
  puts "tapcell: [$inst getName] fixed in row [$row getName] from site $left, strap sites on the columns at $columns"
  incr wide_row
}

set index 0
foreach row $rows {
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
  set skipped {}
  if {[dict exists $covered $index]} {
    set skipped [dict get $covered $index]
  }
  foreach site $columns {
    if {$site in $skipped} {
      continue
    }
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
