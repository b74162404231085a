* HZ inverter with a transistor line cut short
.SUBCKT hzinv_1 A1 A2 Y1 Y2 VDD VSS
MP11 np1 A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP12 Y1 A2 np1
.ENDS
