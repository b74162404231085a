* HZ exclusive OR, two outputs that float while either input pair differs
.SUBCKT hzxor2_1 A1 A2 B1 B2 X1 X2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I X1:O X2:O VDD:B VSS:B
* inverse of each input copy, for copy 1 alone
MPIA11 na11 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIA11 na11 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIA12 na12 A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIA12 na12 A2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIB11 nb11 B1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIB11 nb11 B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIB12 nb12 B2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIB12 nb12 B2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* X1 high while A is low and B high
MPL11 pl11 nb12 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL12 pl12 nb11 pl11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL13 pl13 A1 pl12 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL14 X1 A2 pl13 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* X1 high while A is high and B low
MPH11 ph11 na12 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH12 ph12 na11 ph11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH13 ph13 B1 ph12 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH14 X1 B2 ph13 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* X1 low while A and B are high
MNH11 X1 A1 nh11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH12 nh11 A2 nh12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH13 nh12 B1 nh13 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH14 nh13 B2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* X1 low while A and B are low
MNL11 X1 nb11 nl11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL12 nl11 nb12 nl12 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL13 nl12 na11 nl13 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL14 nl13 na12 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* inverse of each input copy, for copy 2 alone
MPIA21 na21 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIA21 na21 A1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIA22 na22 A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIA22 na22 A2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIB21 nb21 B1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIB21 nb21 B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPIB22 nb22 B2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNIB22 nb22 B2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* X2 high while A is low and B high
MPL21 pl21 nb21 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL22 pl22 nb22 pl21 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL23 pl23 A2 pl22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPL24 X2 A1 pl23 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* X2 high while A is high and B low
MPH21 ph21 na21 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH22 ph22 na22 ph21 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH23 ph23 B2 ph22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPH24 X2 B1 ph23 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* X2 low while A and B are high
MNH21 X2 A2 nh21 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH22 nh21 A1 nh22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH23 nh22 B2 nh23 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNH24 nh23 B1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* X2 low while A and B are low
MNL21 X2 nb22 nl21 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL22 nl21 nb21 nl22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL23 nl22 na22 nl23 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNL24 nl23 na21 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ENDS
