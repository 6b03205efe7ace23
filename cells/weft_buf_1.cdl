* weft_buf_1 MCML buffer, Y = A, 100 uA tail, 4 kohm loads of three rppd segments
.SUBCKT weft_buf_1 A A_N Y Y_N VDD VSS VBN
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B VBN:I
MNtail tail VBN VSS VSS sg13_lv_nmos m=1 w=4u l=370n ng=1
MNin Y_N A tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MNin_n Y A_N tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
XRload_n1 VDD load_n1 VSS rppd w=500n l=2.295u
XRload_n2 load_n1 load_n2 VSS rppd w=500n l=2.295u
XRload_n3 load_n2 Y_N VSS rppd w=500n l=2.295u
XRload1 VDD load1 VSS rppd w=500n l=2.295u
XRload2 load1 load2 VSS rppd w=500n l=2.295u
XRload3 load2 Y VSS rppd w=500n l=2.295u
.ENDS
