* Clock-buffer class: a 1x inverter driving a 4x inverter, at the device sizes of the kit's 4x buffer
.SUBCKT buf4_case X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos w=1.68u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u
.ENDS
