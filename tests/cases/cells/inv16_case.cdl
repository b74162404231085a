* Clock-buffer output stage: an inverter at the device sizes of the kit's 16x inverter, 22 fingers a row
.SUBCKT inv16_case Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=11.84u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=17.92u l=0.13u
.ENDS
