* HZ flip-flop, two HZ latches, captures on the rising edge of CLK1 and CLK2
.SUBCKT hzdff_1 D1 D2 CLK1 CLK2 Q1 Q2 VDD VSS
*.PININFO D1:I D2:I CLK1:I CLK2:I Q1:O Q2:O VDD:B VSS:B
* complement clock of each copy
MPK1 cn1 CLK1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNK1 cn1 CLK1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPK2 cn2 CLK2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNK2 cn2 CLK2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* master latch, transparent while the clock is low
* master input pass gates
MNMI1 mq1 cn1 D1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMI1 mq1 CLK1 D1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMI2 mq2 cn2 D2 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMI2 mq2 CLK2 D2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* master feedback pass gates
MNMF1 mq1 CLK1 mq11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMF1 mq1 cn1 mq11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMF2 mq2 CLK2 mq22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMF2 mq2 cn2 mq22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* master first HZ inverter, mq1 and mq2 to mq3 and mq4
MPMA1 mpa1 mq1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPMA2 mq3 mq2 mpa1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMA1 mq3 mq1 mna1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNMA2 mna1 mq2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMB1 mpb1 mq2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPMB2 mq4 mq1 mpb1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMB1 mq4 mq2 mnb1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNMB2 mnb1 mq1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* master second HZ inverter, mq3 and mq4 to mq11 and mq22
MPMC1 mpc1 mq3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPMC2 mq11 mq4 mpc1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMC1 mq11 mq3 mnc1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNMC2 mnc1 mq4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPMD1 mpd1 mq4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPMD2 mq22 mq3 mpd1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNMD1 mq22 mq4 mnd1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNMD2 mnd1 mq3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* slave latch, transparent while the clock is high
* slave input pass gates
MNSI1 sq1 CLK1 mq11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSI1 sq1 cn1 mq11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSI2 sq2 CLK2 mq22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSI2 sq2 cn2 mq22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* slave feedback pass gates
MNSF1 sq1 cn1 sq11 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSF1 sq1 CLK1 sq11 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSF2 sq2 cn2 sq22 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSF2 sq2 CLK2 sq22 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
* slave first HZ inverter, sq1 and sq2 to sq3 and sq4
MPSA1 spa1 sq1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPSA2 sq3 sq2 spa1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSA1 sq3 sq1 sna1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNSA2 sna1 sq2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSB1 spb1 sq2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPSB2 sq4 sq1 spb1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSB1 sq4 sq2 snb1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNSB2 snb1 sq1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* slave second HZ inverter, sq3 and sq4 to sq11 and sq22
MPSC1 spc1 sq3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPSC2 sq11 sq4 spc1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSC1 sq11 sq3 snc1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNSC2 snc1 sq4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPSD1 spd1 sq4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MPSD2 sq22 sq3 spd1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNSD1 sq22 sq4 snd1 VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MNSD2 snd1 sq3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
* output inverters, one per copy
MPO1 Q1 sq3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNO1 Q1 sq3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPO2 Q2 sq4 VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MNO2 Q2 sq4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ENDS
