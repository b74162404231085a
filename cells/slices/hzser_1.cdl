* Serialiser slice
.include ../hzinv_1.cdl
.include ../hzdff_1.cdl

* Paired multiplexer, Y follows B while S is high and A while S is low
.SUBCKT hzmux2_1 A1 A2 B1 B2 S1 S2 Y1 Y2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I S1:I S2:I Y1:O Y2:O VDD:B VSS:B
* Each copy selects on its own S copy only. A wrong S copy then makes yn1 and yn2 differ, and the
* restoring inverter floats instead of passing either input on.
* complement select of each copy
MPI1 sn1 S1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNI1 sn1 S1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPI2 sn2 S2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNI2 sn2 S2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* copy 1 pull-down, B1 and B2 while S1 is high, A1 and A2 while it is low
MN1B1 yn1 S1 nb11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1B2 nb11 B1 nb12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1B3 nb12 B2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1A1 yn1 sn1 na11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1A2 na11 A1 na12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN1A3 na12 A2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* copy 1 pull-up
MP1B1 yn1 sn1 pb11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP1B2 pb11 B1 pb12 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP1B3 pb12 B2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP1A1 yn1 S1 pa11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP1A2 pa11 A1 pa12 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP1A3 pa12 A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* copy 2 pull-down, B2 and B1 while S2 is high, A2 and A1 while it is low
MN2B1 yn2 S2 nb21 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2B2 nb21 B2 nb22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2B3 nb22 B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2A1 yn2 sn2 na21 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2A2 na21 A2 na22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MN2A3 na22 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* copy 2 pull-up
MP2B1 yn2 sn2 pb21 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2B2 pb21 B2 pb22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2B3 pb22 B1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2A1 yn2 S2 pa21 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2A2 pa21 A2 pa22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2A3 pa22 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* restore the polarity
Xrestore yn1 yn2 Y1 Y2 VDD VSS hzinv_1
.ENDS

* Serialiser slice, loads P while LOAD is high and shifts SI while it is low
.SUBCKT hzser_1 SI1 SI2 SO1 SO2 CLK1 CLK2 LOAD1 LOAD2 P1 P2 VDD VSS
*.PININFO SI1:I SI2:I SO1:O SO2:O CLK1:I CLK2:I LOAD1:I LOAD2:I P1:I P2:I VDD:B VSS:B
Xmux SI1 SI2 P1 P2 LOAD1 LOAD2 d1 d2 VDD VSS hzmux2_1
Xflop d1 d2 CLK1 CLK2 SO1 SO2 VDD VSS hzdff_1
.ENDS
