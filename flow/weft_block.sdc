# The block is a combinational chain with no clock
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell weft_m2c -pin Y [get_ports A]
