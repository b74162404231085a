* Wide inverter at the device sizes of the kit's 4x inverter, as in a clock buffer; both devices fold
.SUBCKT inv4_case Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u
.ENDS
