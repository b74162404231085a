* Hold-latch class from clocked inverters: Q = D while CLK is high, the node x held by a clocked
* feedback inverter while CLK is low; stacks at the kit's 1x sizes, the feedback at 0.42 um
.SUBCKT cinvlatch_case Q D CLK VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MNC cb CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPC cb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MPI1 pi D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPI2 xb cb pi VDD sg13_lv_pmos w=1.12u l=0.13u
MNI2 xb CLK ni VSS sg13_lv_nmos w=0.74u l=0.13u
MNI1 ni D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MNO Q xb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Q xb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MPF1 pf Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MPF2 xb CLK pf VDD sg13_lv_pmos w=0.42u l=0.13u
MNF2 xb cb nf VSS sg13_lv_nmos w=0.42u l=0.13u
MNF1 nf Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
