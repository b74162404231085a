* hzinv_1 enable delay, A1 rising with A2 high, slew 0.2 ns, load 20 fF
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va2 a2 0 {vdd}
Va1 a1 0 PWL(0 0 0.1n 0 0.433333n {vdd})
X1 a1 a2 y1 y2 vdd 0 hzinv_1
C1 y1 0 20f
C2 y2 0 20f
.ic v(y1)={vdd} v(y2)={vdd}

.tran 0.5p 3n
.meas tran delay trig v(a1) val='vdd*0.5' rise=1 targ v(y1) val='vdd*0.5' fall=1
.meas tran slew trig v(y1) val='vdd*0.8' fall=1 targ v(y1) val='vdd*0.2' fall=1

.control
set num_threads=1
run
.endc
.end
