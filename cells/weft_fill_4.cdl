* weft_fill_4
.SUBCKT weft_fill_4 VDD VSS VBN
.ENDS
