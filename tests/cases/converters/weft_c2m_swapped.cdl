* weft_c2m with Y and Y_N swapped in the port list, which the schematic check must refuse
.SUBCKT weft_c2m A Y_N Y VDD VSS VBN
*.PININFO A:I Y:O Y_N:O VDD:B VSS:B VBN:I
MNinv_n a_n A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MPinv_p a_n A VDD VDD sg13_lv_pmos m=1 w=1.5u l=130n ng=1
MNtail tail VBN VSS VSS sg13_lv_nmos m=1 w=4u l=370n ng=1
MNin Y_N A tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MNin_n Y a_n tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
XRload_n1 VDD load_n1 VSS rppd w=500n l=2.295u
XRload_n2 load_n1 load_n2 VSS rppd w=500n l=2.295u
XRload_n3 load_n2 Y_N VSS rppd w=500n l=2.295u
XRload1 VDD load1 VSS rppd w=500n l=2.295u
XRload2 load1 load2 VSS rppd w=500n l=2.295u
XRload3 load2 Y VSS rppd w=500n l=2.295u
.ENDS
