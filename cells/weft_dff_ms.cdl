* weft_dff_ms static master-slave flop of two CML latches, Q takes D on the rising edge of CLK
.SUBCKT weft_dff_ms D D_N CLK CLK_N Q Q_N VDD VSS VBN
*.PININFO D:I D_N:I CLK:I CLK_N:I Q:O Q_N:O VDD:B VSS:B VBN:I
* master, transparent while CLK is low
MNmaster_tail master_tail VBN VSS VSS sg13_lv_nmos m=1 w=4.4u l=500n ng=1
MNmaster_clock master_data CLK_N master_tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNmaster_clock_n master_hold CLK master_tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNmaster_in M_N D master_data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNmaster_in_n M D_N master_data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNmaster_hold M_N M master_hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNmaster_hold_n M M_N master_hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
XRmaster_load_n1 VDD master_load_n1 VSS rppd w=500n l=2.295u
XRmaster_load_n2 master_load_n1 master_load_n2 VSS rppd w=500n l=2.295u
XRmaster_load_n3 master_load_n2 M_N VSS rppd w=500n l=2.295u
XRmaster_load1 VDD master_load1 VSS rppd w=500n l=2.295u
XRmaster_load2 master_load1 master_load2 VSS rppd w=500n l=2.295u
XRmaster_load3 master_load2 M VSS rppd w=500n l=2.295u
* slave, transparent while CLK is high
MNslave_tail slave_tail VBN VSS VSS sg13_lv_nmos m=1 w=4.4u l=500n ng=1
MNslave_clock slave_data CLK slave_tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNslave_clock_n slave_hold CLK_N slave_tail VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNslave_in Q_N M slave_data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNslave_in_n Q M_N slave_data VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNslave_hold Q_N Q slave_hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNslave_hold_n Q Q_N slave_hold VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
XRslave_load_n1 VDD slave_load_n1 VSS rppd w=500n l=2.295u
XRslave_load_n2 slave_load_n1 slave_load_n2 VSS rppd w=500n l=2.295u
XRslave_load_n3 slave_load_n2 Q_N VSS rppd w=500n l=2.295u
XRslave_load1 VDD slave_load1 VSS rppd w=500n l=2.295u
XRslave_load2 slave_load1 slave_load2 VSS rppd w=500n l=2.295u
XRslave_load3 slave_load2 Q VSS rppd w=500n l=2.295u
.ENDS
