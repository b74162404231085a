* AND-OR-invert, Y = !((A1 & A2) | B1), at the device sizes of the kit's 1x AOI21
.SUBCKT aoi21_case Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN1 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B1 p1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
