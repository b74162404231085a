* hzinv_1 supply energy, A1 rising with A2 low, Y1 and Y2 going from 1 to floating
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va2 a2 0 0
Va1 a1 0 PWL(0 0 0.1n 0 0.433333n {vdd})
X1 a1 a2 y1 y2 vdd 0 hzinv_1
C1 y1 0 0.5f
C2 y2 0 0.5f

.control
set num_threads=1
tran 0.5p 1.5n
let supply = -i(Vdd)
meas tran charge integ supply from=0.05n to=1.5n
meas tran before find supply at=0.045n
let energy = @VDD@ * (charge - before * 1.45e-9)
print energy
.endc
.end
