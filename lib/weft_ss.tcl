read_liberty /work/main/lib/weft_ss.lib
puts "CELLS [llength [get_lib_cells */*]]"
exit
