* Transmission-gate multiplexer, Y = S ? A1 : A0, with its own select inverter; the pass gates are at
* the kit's 1x sizes and the inverter at the select inverter's sizes in the kit's MUX2
.SUBCKT tgmux2_case Y A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 Y SB A0 VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y S A0 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y SB A1 VDD sg13_lv_pmos w=1.12u l=0.13u
MNS SB S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MPS SB S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ENDS
