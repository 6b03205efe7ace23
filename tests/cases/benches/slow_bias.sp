* stand-in for weft_bias: VBN follows 0.45 VDD through 20 kohm, a single pole with cload
.subckt weft_bias VDD VSS VBN
e1 target VSS VDD VSS 0.45
r1 target VBN 20k
.ends
