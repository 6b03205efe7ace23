# The block has no clock tree: its latch is opened from the CK port through weft_c2m
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell weft_m2c -pin Y [get_ports {A CK}]
