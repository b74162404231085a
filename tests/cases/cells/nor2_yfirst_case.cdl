* Two-input NOR with its output first on the subcircuit line, as the kit's cells list their ports
.SUBCKT nor2_yfirst_case Y A B VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 n1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP2 Y B n1 VDD sg13_lv_pmos w=0.90u l=0.13u
.ENDS
