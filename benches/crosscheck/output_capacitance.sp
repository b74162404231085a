* hzinv_1 Y1 capacitance with both stacks off, small-signal at five biases
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@
.param vdd=@VDD@

Vdd vdd 0 {vdd}
Va1 a1 0 {vdd}
Va2 a2 0 0
Vy y1 0 DC 0 AC 1
X1 a1 a2 y1 y2 vdd 0 hzinv_1
C2 y2 0 0.5f

.control
set num_threads=1
let total = 0
foreach share 0.1 0.3 0.5 0.7 0.9
  let bias = $share * @VDD@
  alter Vy dc = $&bias
  ac lin 1 1meg 1meg
  let total = total + abs(imag(i(Vy))) / (2 * pi * 1e6)
  destroy all
end
let capacitance = total / 5
print capacitance
.endc
.end
