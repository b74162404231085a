* hzdff_1 leakage with the clock stopped, each stored value with the clock low and high
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

* Ideal inputs at the held levels: D at the other value, the clock stopped
Vhigh high 0 {vdd}
Vlow low 0 0
Vss vss 0 0

* stored0_clklow: master open on D = 1, slave holding 0
Vdd0l vdd0l 0 {vdd}
X0l high high low low q1_0l q2_0l vdd0l vss hzdff_1
.nodeset v(x0l.cn1)={vdd} v(x0l.cn2)={vdd}
.nodeset v(x0l.mq1)={vdd} v(x0l.mq2)={vdd} v(x0l.mq3)=0 v(x0l.mq4)=0 v(x0l.mq11)={vdd} v(x0l.mq22)={vdd}
.nodeset v(x0l.sq1)=0 v(x0l.sq2)=0 v(x0l.sq3)={vdd} v(x0l.sq4)={vdd} v(x0l.sq11)=0 v(x0l.sq22)=0
.nodeset v(q1_0l)=0 v(q2_0l)=0

* stored0_clkhigh: master closed on 0, slave open
Vdd0h vdd0h 0 {vdd}
X0h high high high high q1_0h q2_0h vdd0h vss hzdff_1
.nodeset v(x0h.cn1)=0 v(x0h.cn2)=0
.nodeset v(x0h.mq1)=0 v(x0h.mq2)=0 v(x0h.mq3)={vdd} v(x0h.mq4)={vdd} v(x0h.mq11)=0 v(x0h.mq22)=0
.nodeset v(x0h.sq1)=0 v(x0h.sq2)=0 v(x0h.sq3)={vdd} v(x0h.sq4)={vdd} v(x0h.sq11)=0 v(x0h.sq22)=0
.nodeset v(q1_0h)=0 v(q2_0h)=0

* stored1_clklow: master open on D = 0, slave holding 1
Vdd1l vdd1l 0 {vdd}
X1l low low low low q1_1l q2_1l vdd1l vss hzdff_1
.nodeset v(x1l.cn1)={vdd} v(x1l.cn2)={vdd}
.nodeset v(x1l.mq1)=0 v(x1l.mq2)=0 v(x1l.mq3)={vdd} v(x1l.mq4)={vdd} v(x1l.mq11)=0 v(x1l.mq22)=0
.nodeset v(x1l.sq1)={vdd} v(x1l.sq2)={vdd} v(x1l.sq3)=0 v(x1l.sq4)=0 v(x1l.sq11)={vdd} v(x1l.sq22)={vdd}
.nodeset v(q1_1l)={vdd} v(q2_1l)={vdd}

* stored1_clkhigh: master closed on 1, slave open
Vdd1h vdd1h 0 {vdd}
X1h low low high high q1_1h q2_1h vdd1h vss hzdff_1
.nodeset v(x1h.cn1)=0 v(x1h.cn2)=0
.nodeset v(x1h.mq1)={vdd} v(x1h.mq2)={vdd} v(x1h.mq3)=0 v(x1h.mq4)=0 v(x1h.mq11)={vdd} v(x1h.mq22)={vdd}
.nodeset v(x1h.sq1)={vdd} v(x1h.sq2)={vdd} v(x1h.sq3)=0 v(x1h.sq4)=0 v(x1h.sq11)={vdd} v(x1h.sq22)={vdd}
.nodeset v(q1_1h)={vdd} v(q2_1h)={vdd}

.control
set num_threads=1
op
let power_stored0_clklow = -@VDD@ * i(Vdd0l)
let power_stored0_clkhigh = -@VDD@ * i(Vdd0h)
let power_stored1_clklow = -@VDD@ * i(Vdd1l)
let power_stored1_clkhigh = -@VDD@ * i(Vdd1h)
print power_stored0_clklow power_stored0_clkhigh power_stored1_clklow power_stored1_clkhigh
print v(q1_0l) v(q2_0l) v(q1_0h) v(q2_0h) v(q1_1l) v(q2_1l) v(q1_1h) v(q2_1h)
.endc
.end
