* C-element: Y follows A and B when they agree and holds otherwise; the held node x has a weak keeper
* of 0.30 um devices, the narrowest that takes a contact, beside stacks at the kit's 1x sizes
.SUBCKT celem_case Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 x B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 x B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPK x Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNK x Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPO Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNO Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
