* Two-stage cell with a P-only stack node, an N-only stack node and a gate-only input
.subckt kinds A Y VDD VSS
MP1 mid A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
MP2 Y A mid VDD sg13_lv_pmos w=0.90u l=0.13u ng=1
XN1 Y A
+ low VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 low A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
C1 A Y 1f
R1 Y out 10
.ends
