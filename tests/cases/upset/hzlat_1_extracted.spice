* hzlat_1 in the form that signoff extract writes, with placeholder wiring capacitance
.subckt hzlat_1 D1 D2 GATE1 GATE2 Q1 Q2 VDD VSS
X0 gn1 GATE1 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X1 gn1 GATE1 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X2 gn2 GATE2 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X3 gn2 GATE2 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X4 nq1 GATE1 D1 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X5 nq1 gn1 D1 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X6 nq2 GATE2 D2 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X7 nq2 gn2 D2 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X8 nq1 gn1 nq11 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X9 nq1 GATE1 nq11 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X10 nq2 gn2 nq22 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X11 nq2 GATE2 nq22 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X12 pa1 nq1 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X13 nq3 nq2 pa1 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X14 nq3 nq1 na1 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X15 na1 nq2 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X16 pb1 nq2 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X17 nq4 nq1 pb1 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X18 nq4 nq2 nb1 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X19 nb1 nq1 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X20 pc1 nq3 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X21 nq11 nq4 pc1 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X22 nq11 nq3 nc1 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X23 nc1 nq4 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X24 pd1 nq4 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X25 nq22 nq3 pd1 VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X26 nq22 nq4 nd1 VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X27 nd1 nq3 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X28 Q1 nq3 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X29 Q1 nq3 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
X30 Q2 nq4 VDD VDD sg13_lv_pmos ad=0.1575p pd=1.25u as=0.1575p ps=1.25u
+ w=0.90u l=0.13u pre_layout=0
X31 Q2 nq4 VSS VSS sg13_lv_nmos ad=96.25f pd=0.9u as=96.25f ps=0.9u
+ w=0.55u l=0.13u pre_layout=0
Cw0 D1 VSS 4.1e-16
Cw1 D2 VSS 4.1e-16
Cw2 GATE1 VDD 3.2e-16
Cw3 GATE2 VDD 3.2e-16
Cw4 nq1 VSS 6.1e-17
Cw5 nq2 VSS 6.1e-17
Cw6 nq3 nq11 1.2e-17
Cw7 nq4 nq22 1.2e-17
Cw8 Q1 VSS 2.1e-16
Cw9 Q2 VSS 2.1e-16
Cw10 gn1 nq1 8.0e-18
Cw11 gn2 nq2 8.0e-18
.ends hzlat_1
