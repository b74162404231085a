* Two-input NAND, a generator case with no redundant pair
.SUBCKT nand2_case A B Y VDD VSS
MN1 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 Y B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
.ENDS
