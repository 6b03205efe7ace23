# Routing tracks from the core origin: Metal2 and Metal4 on the 0.48 um site pitch,
# Metal1, Metal3 and Metal5 on the 0.42 um row track, so that a cell's pin tracks are
# the block's tracks in rows of either orientation
set core [ord::get_db_core]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set x0 [expr {double([$core xMin]) / $dbu}]
set y0 [expr {double([$core yMin]) / $dbu}]

proc weft_offset {origin pitch} {
  set steps [expr {int(floor($origin / $pitch + 1e-6))}]
  return [format %.3f [expr {$origin - $steps * $pitch}]]
}

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset [weft_offset $x0 0.48] -x_pitch 0.48 \
    -y_offset [weft_offset $y0 0.42] -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
