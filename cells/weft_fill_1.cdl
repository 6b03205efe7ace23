* weft_fill_1
.SUBCKT weft_fill_1 VDD VSS VBN
.ENDS
