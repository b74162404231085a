* Hold-latch class: a transparent-high D latch of pass gates, Q = D while CLK is high; the input pass
* gate and output inverter at the kit's 1x sizes, the feedback inverter and pass gate at 0.42 um
.SUBCKT tglatch_case Q D CLK VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MNC cb CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPC cb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNI x CLK D VSS sg13_lv_nmos w=0.74u l=0.13u
MPI x cb D VDD sg13_lv_pmos w=1.12u l=0.13u
MNO Q x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO Q x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNF fb Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPF fb Q VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNT x cb fb VSS sg13_lv_nmos w=0.42u l=0.13u
MPT x CLK fb VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS
