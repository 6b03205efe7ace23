* weft_bias replica bias of VBN: a quarter-scale weft_buf_1 gate held at VDD - VDD/3
.SUBCKT weft_bias VDD VSS VBN
*.PININFO VDD:B VSS:B VBN:O
XRreplica1 VDD replica1 VSS rppd w=500n l=2.295u
XRreplica2 replica1 replica2 VSS rppd w=500n l=2.295u
XRreplica3 replica2 replica3 VSS rppd w=500n l=2.295u
XRreplica4 replica3 replica4 VSS rppd w=500n l=2.295u
XRreplica5 replica4 replica5 VSS rppd w=500n l=2.295u
XRreplica6 replica5 replica6 VSS rppd w=500n l=2.295u
XRreplica7 replica6 replica7 VSS rppd w=500n l=2.295u
XRreplica8 replica7 replica8 VSS rppd w=500n l=2.295u
XRreplica9 replica8 replica9 VSS rppd w=500n l=2.295u
XRreplica10 replica9 replica10 VSS rppd w=500n l=2.295u
XRreplica11 replica10 replica11 VSS rppd w=500n l=2.295u
XRreplica12 replica11 REP VSS rppd w=500n l=2.295u
MNreplica_switch REP VDD RS VSS sg13_lv_nmos m=1 w=500n l=130n ng=1
MNreplica_tail RS VBN VSS VSS sg13_lv_nmos m=1 w=1.2u l=370n ng=1
XRupper1 VDD upper1 VSS rppd w=500n l=2.295u
XRupper2 upper1 upper2 VSS rppd w=500n l=2.295u
XRupper3 upper2 upper3 VSS rppd w=500n l=2.295u
XRupper4 upper3 upper4 VSS rppd w=500n l=2.295u
XRupper5 upper4 upper5 VSS rppd w=500n l=2.295u
XRupper6 upper5 upper6 VSS rppd w=500n l=2.295u
XRupper7 upper6 upper7 VSS rppd w=500n l=2.295u
XRupper8 upper7 upper8 VSS rppd w=500n l=2.295u
XRupper9 upper8 upper9 VSS rppd w=500n l=2.295u
XRupper10 upper9 upper10 VSS rppd w=500n l=2.295u
XRupper11 upper10 upper11 VSS rppd w=500n l=2.295u
XRupper12 upper11 REF VSS rppd w=500n l=2.295u
XRlower1 REF lower1 VSS rppd w=500n l=2.295u
XRlower2 lower1 lower2 VSS rppd w=500n l=2.295u
XRlower3 lower2 lower3 VSS rppd w=500n l=2.295u
XRlower4 lower3 lower4 VSS rppd w=500n l=2.295u
XRlower5 lower4 lower5 VSS rppd w=500n l=2.295u
XRlower6 lower5 lower6 VSS rppd w=500n l=2.295u
XRlower7 lower6 lower7 VSS rppd w=500n l=2.295u
XRlower8 lower7 lower8 VSS rppd w=500n l=2.295u
XRlower9 lower8 lower9 VSS rppd w=500n l=2.295u
XRlower10 lower9 lower10 VSS rppd w=500n l=2.295u
XRlower11 lower10 lower11 VSS rppd w=500n l=2.295u
XRlower12 lower11 lower12 VSS rppd w=500n l=2.295u
XRlower13 lower12 lower13 VSS rppd w=500n l=2.295u
XRlower14 lower13 lower14 VSS rppd w=500n l=2.295u
XRlower15 lower14 lower15 VSS rppd w=500n l=2.295u
XRlower16 lower15 lower16 VSS rppd w=500n l=2.295u
XRlower17 lower16 lower17 VSS rppd w=500n l=2.295u
XRlower18 lower17 lower18 VSS rppd w=500n l=2.295u
XRlower19 lower18 lower19 VSS rppd w=500n l=2.295u
XRlower20 lower19 lower20 VSS rppd w=500n l=2.295u
XRlower21 lower20 lower21 VSS rppd w=500n l=2.295u
XRlower22 lower21 lower22 VSS rppd w=500n l=2.295u
XRlower23 lower22 lower23 VSS rppd w=500n l=2.295u
XRlower24 lower23 VSS VSS rppd w=500n l=2.295u
MNsense MIR REP AS VSS sg13_lv_nmos m=1 w=2u l=500n ng=1
MNreference VBN REF AS VSS sg13_lv_nmos m=1 w=2u l=500n ng=1
MPmirror MIR MIR VDD VDD sg13_lv_pmos m=1 w=2u l=500n ng=1
MPmirror_out VBN MIR VDD VDD sg13_lv_pmos m=1 w=2u l=500n ng=1
XRpair_tail1 AS pair_tail1 VSS rppd w=500n l=2.295u
XRpair_tail2 pair_tail1 pair_tail2 VSS rppd w=500n l=2.295u
XRpair_tail3 pair_tail2 pair_tail3 VSS rppd w=500n l=2.295u
XRpair_tail4 pair_tail3 pair_tail4 VSS rppd w=500n l=2.295u
XRpair_tail5 pair_tail4 pair_tail5 VSS rppd w=500n l=2.295u
XRpair_tail6 pair_tail5 pair_tail6 VSS rppd w=500n l=2.295u
XRpair_tail7 pair_tail6 pair_tail7 VSS rppd w=500n l=2.295u
XRpair_tail8 pair_tail7 pair_tail8 VSS rppd w=500n l=2.295u
XRpair_tail9 pair_tail8 pair_tail9 VSS rppd w=500n l=2.295u
XRpair_tail10 pair_tail9 pair_tail10 VSS rppd w=500n l=2.295u
XRpair_tail11 pair_tail10 pair_tail11 VSS rppd w=500n l=2.295u
XRpair_tail12 pair_tail11 VSS VSS rppd w=500n l=2.295u
MNfilter1 VSS VBN VSS VSS sg13_lv_nmos m=1 w=4u l=500n ng=1
MNfilter2 VSS VBN VSS VSS sg13_lv_nmos m=1 w=4u l=500n ng=1
* the compensation: a gate on VBN whose channel reaches VSS through the zero resistor
XRzero1 COMP zero1 VSS rppd w=500n l=2.295u
XRzero2 zero1 zero2 VSS rppd w=500n l=2.295u
XRzero3 zero2 zero3 VSS rppd w=500n l=2.295u
XRzero4 zero3 VSS VSS rppd w=500n l=2.295u
MNcompensation1 COMP VBN COMP VSS sg13_lv_nmos m=1 w=12u l=500n ng=1
MNcompensation2 COMP VBN COMP VSS sg13_lv_nmos m=1 w=12u l=500n ng=1
.ENDS
