* stand-in for weft_bias: VBN follows 0.45 VDD through a series RLC of 10 MHz natural
* frequency and damping ratio 0.59, buffered so that cload does not load it
.subckt weft_bias VDD VSS VBN
e1 target VSS VDD VSS 0.45
r1 target n1 18.78
l1 n1 n2 253.3n
c1 n2 VSS 1n
e2 VBN VSS n2 VSS 1
.ends
