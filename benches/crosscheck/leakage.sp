* hzinv_1 leakage with A1 high and A2 low, Y1 and Y2 floating
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va1 a1 0 {vdd}
Va2 a2 0 0
X1 a1 a2 y1 y2 vdd 0 hzinv_1

.control
set num_threads=1
op
let power = -@VDD@ * (i(Vdd) + i(Va1))
print power
.endc
.end
