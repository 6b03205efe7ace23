# Cells wider than the room between two tap columns, with the site offsets of the VBN strap
# sites that each carries on its own VBN track, counted from its left edge. The offsets are
# one tap pitch apart. tapcell.tcl places each such instance fixed so that its strap sites
# fall on the tap columns it covers, and vbn_straps.tcl lands a strap's via stack on each.
# The offsets are STRAP_SITES of weft/cells/dynamic.py, and tests/test_wide_cells.py holds
# them equal and keeps the built GDS clear of Metal2 there.
set weft_wide_cells {
  weft_dff_dyn {100 220}
}
