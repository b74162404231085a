* hzinv_1 disable, A1 rising with A2 low, slew 0.2 ns, Y1 held at half VDD
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va2 a2 0 0
Va1 a1 0 PWL(0 0 0.1n 0 0.433333n {vdd})
X1 a1 a2 y1 y2 vdd 0 hzinv_1
Vhold y1 0 {0.5*vdd}
C2 y2 0 0.5f
Bsense sense 0 V=abs(i(Vhold))

.control
set num_threads=1
tran 0.5p 1.5n
meas tran held find v(sense) at=0.09n
let half = 0.5 * @VDD@
meas tran input when v(a1)=$&half rise=1
let off_level = 0.1 * held
let high_level = 0.8 * held
let low_level = 0.2 * held
meas tran off when v(sense)=$&off_level fall=last
meas tran high when v(sense)=$&high_level fall=last
meas tran low when v(sense)=$&low_level fall=last
let delay = off - input
let slew = low - high
print delay slew
.endc
.end
