* weft_dff_dyn dynamic master-slave flop, Q takes D on the rising edge of CK; each stage holds on its output nodes with its tail and load switches off
.SUBCKT weft_dff_dyn D D_N CK Q Q_N VDD VSS VBN
*.PININFO D:I D_N:I CK:I Q:O Q_N:O VDD:B VSS:B VBN:I
* clock chain: CKA = !CK, CKB = CK, CKC = !CK, and a gate on VBN against the clock's kicks
MNclock_filter VSS VBN VSS VSS sg13_lv_nmos m=1 w=24u l=1u ng=1
MNclock_inv_a_n CKA CK VSS VSS sg13_lv_nmos m=1 w=8u l=130n ng=1
MPclock_inv_a_p CKA CK VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=1
MNclock_inv_b_n CKB CKA VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MPclock_inv_b_p CKB CKA VDD VDD sg13_lv_pmos m=1 w=8u l=130n ng=1
MNclock_inv_c_n CKC CKB VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MPclock_inv_c_p CKC CKB VDD VDD sg13_lv_pmos m=1 w=2u l=130n ng=1
* master, transparent while CK is low
MNmaster_tail master_S VBN VSS VSS sg13_lv_nmos m=1 w=4.4u l=500n ng=1
MNmaster_clock master_SD CKC master_S VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNmaster_in M_N D master_SD VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNmaster_in_n M D_N master_SD VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MPmaster_cut_n master_T_N CKB VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=1
MPmaster_cut master_T CKB VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=1
MNmaster_comp_n master_T_N CKC master_T_N VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNmaster_comp master_T CKC master_T VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
XRmaster_load_n1 master_T_N master_load_n1 VSS rppd w=500n l=1.655u
XRmaster_load_n2 master_load_n1 master_load_n2 VSS rppd w=500n l=1.655u
XRmaster_load_n3 master_load_n2 master_load_n3 VSS rppd w=500n l=1.655u
XRmaster_load_n4 master_load_n3 M_N VSS rppd w=500n l=1.655u
XRmaster_load1 master_T master_load1 VSS rppd w=500n l=1.655u
XRmaster_load2 master_load1 master_load2 VSS rppd w=500n l=1.655u
XRmaster_load3 master_load2 master_load3 VSS rppd w=500n l=1.655u
XRmaster_load4 master_load3 M VSS rppd w=500n l=1.655u
* slave, transparent while CK is high
MNslave_tail slave_S VBN VSS VSS sg13_lv_nmos m=1 w=4.4u l=500n ng=1
MNslave_clock slave_SD CKB slave_S VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNslave_in Q_N M slave_SD VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MNslave_in_n Q M_N slave_SD VSS sg13_lv_nmos m=1 w=6u l=130n ng=1
MPslave_cut_n slave_T_N CKA VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=1
MPslave_cut slave_T CKA VDD VDD sg13_lv_pmos m=1 w=16u l=130n ng=1
MNslave_comp_n slave_T_N CKB slave_T_N VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
MNslave_comp slave_T CKB slave_T VSS sg13_lv_nmos m=1 w=4u l=130n ng=1
XRslave_load_n1 slave_T_N slave_load_n1 VSS rppd w=500n l=1.655u
XRslave_load_n2 slave_load_n1 slave_load_n2 VSS rppd w=500n l=1.655u
XRslave_load_n3 slave_load_n2 slave_load_n3 VSS rppd w=500n l=1.655u
XRslave_load_n4 slave_load_n3 Q_N VSS rppd w=500n l=1.655u
XRslave_load1 slave_T slave_load1 VSS rppd w=500n l=1.655u
XRslave_load2 slave_load1 slave_load2 VSS rppd w=500n l=1.655u
XRslave_load3 slave_load2 slave_load3 VSS rppd w=500n l=1.655u
XRslave_load4 slave_load3 Q VSS rppd w=500n l=1.655u
.ENDS
