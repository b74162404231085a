* hzinv_1 supply energy, A1 falling with A2 low, both outputs rising into 20 fF
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va2 a2 0 0
Va1 a1 0 PWL(0 {vdd} 0.1n {vdd} 0.433333n 0)
X1 a1 a2 y1 y2 vdd 0 hzinv_1
C1 y1 0 20f
C2 y2 0 20f
.ic v(y1)=0 v(y2)=0

.control
set num_threads=1
tran 0.5p 4n
let supply = -i(Vdd)
meas tran charge integ supply from=0.05n to=4n
meas tran leak find supply at=4n
let internal = @VDD@ * (charge - leak * 3.95e-9) - 2 * 20e-15 * @VDD@ * @VDD@
print internal
.endc
.end
