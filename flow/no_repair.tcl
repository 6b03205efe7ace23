# The resizer finds no buffer in an MCML library (every WEFT gate has a pair of
# inputs) and stops the flow, and the netlist is kept as written anyway, so the
# resize step's design repair is left out
proc repair_design_helper {args} {
  puts "weft: design repair left out, the netlist is kept as written"
}
