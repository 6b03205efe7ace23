* weft_m2c MCML to CMOS, Y = A, NMOS pair with a PMOS mirror load on a 100 uA tail, then a CMOS inverter
.SUBCKT weft_m2c A A_N Y VDD VSS VBN
*.PININFO A:I A_N:I Y:O VDD:B VSS:B VBN:I
MNtail tail VBN VSS VSS sg13_lv_nmos m=1 w=4u l=370n ng=1
MNin single A tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MNin_n mirror A_N tail VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MPmirror_out single mirror VDD VDD sg13_lv_pmos m=1 w=3u l=130n ng=1
MPmirror mirror mirror VDD VDD sg13_lv_pmos m=1 w=3u l=130n ng=1
MNinv_n Y single VSS VSS sg13_lv_nmos m=1 w=2u l=130n ng=1
MPinv_p Y single VDD VDD sg13_lv_pmos m=1 w=6.8u l=130n ng=1
.ENDS
