# The block has no clock, and the library has no clock buffer for the tree
# builder to look for, so the clock tree step is left out
proc clock_tree_synthesis {args} {
  puts "weft: no clock tree, the block has no clock"
}
