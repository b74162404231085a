* HZ inverter with A2 next to both outputs, whose outputs cross the band in one strap
.SUBCKT hzinv_cross_case A1 A2 Y1 Y2 VDD VSS
*.PININFO A1:I A2:I Y1:O Y2:O VDD:B VSS:B
MP11 np1 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP12 Y1 A2 np1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN11 Y1 A2 nn1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN12 nn1 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP21 np2 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP22 Y2 A2 np2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MN21 Y2 A2 nn2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN22 nn2 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ENDS
