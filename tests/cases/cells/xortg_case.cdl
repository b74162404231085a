* Exclusive-OR class: Y = A xor B from pass gates that choose A or its complement by B, with the two
* input inverters; pass gates at the kit's 1x sizes, inverters at its 0.55 um and 0.84 um
.SUBCKT xortg_case Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MNA ab A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPA ab A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNB bb B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPB bb B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN0 Y bb A VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y B A VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y B ab VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y bb ab VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
