* weft_fill_2
.SUBCKT weft_fill_2 VDD VSS VBN
.ENDS
