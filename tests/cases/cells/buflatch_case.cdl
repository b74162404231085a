* Hold-latch class with buffered inputs: D and CLK each pass an inverter (CLK two) before the clocked
* inverters, and Q is buffered from the stored node; devices at the kit's 1x sizes, the keeper at 0.42 um
.SUBCKT buflatch_case Q D CLK VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MND db D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPD db D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNC1 cb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPC1 cb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNC2 cbb cb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPC2 cbb cb VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MPI1 pi db VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MPI2 x cb pi VDD sg13_lv_pmos w=1.0u l=0.13u
MNI2 x cbb ni VSS sg13_lv_nmos w=0.74u l=0.13u
MNI1 ni db VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNB xb x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPB xb x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPF1 pf xb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPF2 x cbb pf VDD sg13_lv_pmos w=0.42u l=0.13u
MNF2 x cb nf VSS sg13_lv_nmos w=0.42u l=0.13u
MNF1 nf xb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNO Q xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Q xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
