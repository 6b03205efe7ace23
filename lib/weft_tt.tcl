read_liberty /work/main/lib/weft_tt.lib
puts "CELLS [llength [get_lib_cells */*]]"
exit
