# VBN straps of a WEFT block: one Metal4 strap at each VBN strap site that
# tapcell.tcl left beside the tap columns, with a via stack onto every row's VBN
# track, so that the rows' VBN tracks make one net. In the row of a wide cell the via
# stack lands on the cell's own strap site. The straps keep clear of the supply straps
# that pdn.tcl made.
set vbn_width 0.40

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
set vbn [$block findNet VBN]
if {$vbn eq "NULL"} {
  error "vbn_straps: the block has no VBN net"
}
$vbn setSpecial
$vbn setSigType ANALOG
set wire [odb::dbSWire_create $vbn ROUTED]

proc um {value} {
  upvar dbu dbu
  return [expr {round($value * $dbu)}]
}

proc weft_box {wire layer xc yc width height} {
  upvar dbu dbu
  odb::dbSBox_create $wire $layer \
    [um [expr {$xc - $width / 2}]] [um [expr {$yc - $height / 2}]] \
    [um [expr {$xc + $width / 2}]] [um [expr {$yc + $height / 2}]] STRIPE
}

set metal4 [$tech findLayer Metal4]
set vias {}
# The _s vias carry Metal2 and Metal3 pads of the layers' least area
foreach name {Via1_XY_s Via2_YX_s Via3_XY} {
  set via [$tech findVia $name]
  if {$via eq "NULL"} {
    error "vbn_straps: the technology has no via $name"
  }
  lappend vias $via
}

# Each strap site is a weft_fill_2, whose VBN track is clear of every other shape;
# the track sits 0.84 um from the VSS edge of the row
set columns [dict create]
foreach inst [$block getInsts] {
  if {![string match VBNSITE_* [$inst getName]]} {
    continue
  }
  set box [$inst getBBox]
  set xc [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}]
  if {[$inst getOrient] eq "R0"} {
    set yc [expr {[$box yMin] / double($dbu) + 0.84}]
  } else {
    set yc [expr {[$box yMax] / double($dbu) - 0.84}]
  }
  dict lappend columns $xc $yc
}
# and each strap site of a wide cell (flow/wide_cells.tcl) on its own VBN track, which
# tapcell.tcl put on a tap column that it left out of the cell's row
source [file join $::env(WEFT_ROOT) flow wide_cells.tcl]
set site_width [[[lindex [$block getRows] 0] getSite] getWidth]
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  if {![dict exists $weft_wide_cells $name]} {
    continue
  }
  set box [$inst getBBox]
  if {[$inst getOrient] eq "R0"} {
    set yc [expr {[$box yMin] / double($dbu) + 0.84}]
  } else {
    set yc [expr {[$box yMax] / double($dbu) - 0.84}]
  }
  foreach offset [dict get $weft_wide_cells $name] {
    set xc [expr {([$box xMin] + $offset * $site_width) / double($dbu)}]
    if {![dict exists $columns $xc]} {
      error "vbn_straps: the strap site of [$inst getName] at x = $xc um is on no tap column"
    }
    dict lappend columns $xc $yc
  }
}

if {[dict size $columns] < 2} {
  error "vbn_straps: [dict size $columns] VBN strap sites, at least the two core edges are needed"
}

foreach xc [lsort -real [dict keys $columns]] {
  set ys [lsort -real [dict get $columns $xc]]
  set bottom [expr {[lindex $ys 0] - 0.40}]
  set top [expr {[lindex $ys end] + 0.40}]
  weft_box $wire $metal4 $xc [expr {($bottom + $top) / 2}] $vbn_width [expr {$top - $bottom}]
  foreach yc $ys {
    foreach via $vias {
      odb::dbSBox_create $wire $via [um $xc] [um $yc] STRIPE
    }
  }
}

# the VBN straps keep M4.b from the supply straps
foreach net {VDD VSS} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [$box getTechLayer] ne $metal4} {
        continue
      }
      set left [expr {[$box xMin] / double($dbu)}]
      set right [expr {[$box xMax] / double($dbu)}]
      foreach xc [dict keys $columns] {
        set gap [expr {max($left - $xc, $xc - $right) - $vbn_width / 2}]
        if {$gap < 0.21} {
          error "vbn_straps: the $net strap from x = $left to $right um is $gap um from the VBN strap at x = $xc um"
        }
      }
    }
  }
}
puts "vbn_straps: VBN straps at [lsort -real [dict keys $columns]] um"
