* stand-in for weft_bias that never lifts VBN off VSS
.subckt weft_bias VDD VSS VBN
r1 VBN VSS 1k
.ends
