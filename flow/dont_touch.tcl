# Every instance and net of the structural netlist is kept as written: the flow's
# buffer removal and repair would take weft_buf cells for plain buffers, and the
# dead-logic pass would drop weft_bias, whose only output is the VBN supply pin
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
