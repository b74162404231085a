* Deserialiser slice
.include ../hzlat_1.cdl
.include ../hzdff_1.cdl

* Hold latch, each copy transparent while its EN copy is high and its CLK copy low
.SUBCKT hzhold_1 D1 D2 EN1 EN2 CLK1 CLK2 Q1 Q2 VDD VSS
*.PININFO D1:I D2:I EN1:I EN2:I CLK1:I CLK2:I Q1:O Q2:O VDD:B VSS:B
* complement enable of each copy
MPE1 ne1 EN1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNE1 ne1 EN1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPE2 ne2 EN2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNE2 ne2 EN2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* latch gate of each copy, a NOR of its CLK and its complement enable
MPG11 pg1 CLK1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPG12 g1 ne1 pg1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNG11 g1 CLK1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNG12 g1 ne1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPG21 pg2 CLK2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPG22 g2 ne2 pg2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNG21 g2 CLK2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNG22 g2 ne2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
Xlatch D1 D2 g1 g2 Q1 Q2 VDD VSS hzlat_1
.ENDS

* Deserialiser slice, shifts SI on the rising CLK edge and holds the word for Q
.SUBCKT hzdes_1 SI1 SI2 SO1 SO2 CLK1 CLK2 EN1 EN2 Q1 Q2 VDD VSS
*.PININFO SI1:I SI2:I SO1:O SO2:O CLK1:I CLK2:I EN1:I EN2:I Q1:O Q2:O VDD:B VSS:B
Xflop SI1 SI2 CLK1 CLK2 SO1 SO2 VDD VSS hzdff_1
Xhold SO1 SO2 EN1 EN2 CLK1 CLK2 Q1 Q2 VDD VSS hzhold_1
.ENDS
