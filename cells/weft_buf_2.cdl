* weft_buf_2 MCML buffer, Y = A, 200 uA tail of two 100 uA devices, 2 kohm loads of three rppd segments
.SUBCKT weft_buf_2 A A_N Y Y_N VDD VSS VBN
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B VBN:I
MNtail_1 tail VBN VSS VSS sg13_lv_nmos m=1 w=4u l=370n ng=1
MNtail_2 tail VBN VSS VSS sg13_lv_nmos m=1 w=4u l=370n ng=1
MNin Y_N A tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNin_n Y A_N tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
XRload_n1 VDD load_n1 VSS rppd w=500n l=1.015u
XRload_n2 load_n1 load_n2 VSS rppd w=500n l=1.015u
XRload_n3 load_n2 Y_N VSS rppd w=500n l=1.015u
XRload1 VDD load1 VSS rppd w=500n l=1.015u
XRload2 load1 load2 VSS rppd w=500n l=1.015u
XRload3 load2 Y VSS rppd w=500n l=1.015u
.ENDS
