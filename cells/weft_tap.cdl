* weft_tap substrate tie and NMOS capacitor from VBN to VSS
.SUBCKT weft_tap VDD VSS VBN
*.PININFO VDD:B VSS:B VBN:I
MNcap1 VSS VBN VSS VSS sg13_lv_nmos m=1 w=650n l=1u ng=1
MNcap2 VSS VBN VSS VSS sg13_lv_nmos m=1 w=650n l=1u ng=1
.ENDS
