# WEFT cells declare SYMMETRY X only: the complement pin must stay one Metal2
# pitch right of its true pin, so the detailed placer may not mirror a cell
# left to right
proc optimize_mirroring {args} {
  puts "weft: mirroring left out, the cells have SYMMETRY X only"
}
