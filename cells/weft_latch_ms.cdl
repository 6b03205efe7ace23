* weft_latch_ms CML latch, Q follows D while CK is high, 100 uA tail, 4 kohm loads of three rppd segments
.SUBCKT weft_latch_ms D D_N CK CK_N Q Q_N VDD VSS VBN
*.PININFO D:I D_N:I CK:I CK_N:I Q:O Q_N:O VDD:B VSS:B VBN:I
MNtail tail VBN VSS VSS sg13_lv_nmos m=1 w=4.4u l=500n ng=1
MNclock data CK tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNclock_n hold CK_N tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNin Q_N D data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNin_n Q D_N data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNhold Q_N Q hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNhold_n Q Q_N hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
XRload_n1 VDD load_n1 VSS rppd w=500n l=2.295u
XRload_n2 load_n1 load_n2 VSS rppd w=500n l=2.295u
XRload_n3 load_n2 Q_N VSS rppd w=500n l=2.295u
XRload1 VDD load1 VSS rppd w=500n l=2.295u
XRload2 load1 load2 VSS rppd w=500n l=2.295u
XRload3 load2 Q VSS rppd w=500n l=2.295u
.ENDS
