* HZ latch, transparent while GATE1 and GATE2 are high
.SUBCKT hzlat_1 D1 D2 GATE1 GATE2 Q1 Q2 VDD VSS
*.PININFO D1:I D2:I GATE1:I GATE2:I Q1:O Q2:O VDD:B VSS:B
* complement clock of each copy
MPG1 gn1 GATE1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNG1 gn1 GATE1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPG2 gn2 GATE2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNG2 gn2 GATE2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* input pass gates, on while the clock is high
MNI1 nq1 GATE1 D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPI1 nq1 gn1 D1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNI2 nq2 GATE2 D2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPI2 nq2 gn2 D2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* feedback pass gates, on while the clock is low
MNF1 nq1 gn1 nq11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPF1 nq1 GATE1 nq11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNF2 nq2 gn2 nq22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPF2 nq2 GATE2 nq22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* first HZ inverter, nq1 and nq2 to nq3 and nq4
MPA1 pa1 nq1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPA2 nq3 nq2 pa1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNA1 nq3 nq1 na1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNA2 na1 nq2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPB1 pb1 nq2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPB2 nq4 nq1 pb1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNB1 nq4 nq2 nb1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNB2 nb1 nq1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* second HZ inverter, nq3 and nq4 to nq11 and nq22
MPC1 pc1 nq3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPC2 nq11 nq4 pc1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNC1 nq11 nq3 nc1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNC2 nc1 nq4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPD1 pd1 nq4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPD2 nq22 nq3 pd1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MND1 nq22 nq4 nd1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MND2 nd1 nq3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* output inverters, one per copy
MPO1 Q1 nq3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNO1 Q1 nq3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPO2 Q2 nq4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNO2 Q2 nq4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ENDS
