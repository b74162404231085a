* hzser_1 function, load, shift, and the restoring stage floating while the LOAD copies select apart
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive every input copy through a kit buffer
* The clock rises at 2, 6, 10, ... 42 ns, and the inputs move 0.5 ns after it falls. LOAD is high to 4.5 ns and
* from 12.5 ns, except LOAD2 from 16.5 to 24.5 ns and LOAD1 from 28.5 to 36.5 ns. P and SI differ in both
* orders during each of these, so that a stage passing either copy's choice would move D. P1 alone rises at
* 40.5 ns.
Vclock clock_in 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Vshift shift_in 0 PWL(0 0 8.5n 0 8.55n {vdd} 20.5n {vdd} 20.55n 0 32.5n 0 32.55n {vdd})
Vparallel1 parallel1_in 0 PWL(0 {vdd} 8.5n {vdd} 8.55n 0 20.5n 0 20.55n {vdd} 32.5n {vdd} 32.55n 0
+ 40.5n 0 40.55n {vdd})
Vparallel2 parallel2_in 0 PWL(0 {vdd} 8.5n {vdd} 8.55n 0 20.5n 0 20.55n {vdd} 32.5n {vdd} 32.55n 0)
Vload1 load1_in 0 PWL(0 {vdd} 4.5n {vdd} 4.55n 0 12.5n 0 12.55n {vdd} 28.5n {vdd} 28.55n 0 36.5n 0 36.55n {vdd})
Vload2 load2_in 0 PWL(0 {vdd} 4.5n {vdd} 4.55n 0 12.5n 0 12.55n {vdd} 16.5n {vdd} 16.55n 0 24.5n 0 24.55n {vdd})
Xclock1 clk1 clock_in vdd vss sg13g2_buf_1
Xclock2 clk2 clock_in vdd vss sg13g2_buf_1
Xshift1 si1 shift_in vdd vss sg13g2_buf_1
Xshift2 si2 shift_in vdd vss sg13g2_buf_1
Xparallel1 p1 parallel1_in vdd vss sg13g2_buf_1
Xparallel2 p2 parallel2_in vdd vss sg13g2_buf_1
Xload1 load1 load1_in vdd vss sg13g2_buf_1
Xload2 load2 load2_in vdd vss sg13g2_buf_1
Xslice si1 si2 so1 so2 clk1 clk2 load1 load2 p1 p2 vdd vss hzser_1
Cso1 so1 vss 2f
Cso2 so2 vss 2f

.options method=gear abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
set num_threads=1

* Name the supply vector apart from node vdd
let supply = @VDD@
let low = 0.3 * supply
let high = 0.7 * supply
tran 1p 44.5n 0 20p

* Read SO, the flip-flop's D and both copies of the multiplexer's inverted output yn before each clock edge.
* SO is not read before the first edge, which writes it (-1).
compose moments start=1.9n stop=43.9n step=2n
compose outputs values -1 1 1 0 0 1 1 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0
compose inputs values 1 1 0 0 1 1 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0
compose firsts values 0 0 1 1 0 0 1 1 1 1 0 0 0 0 1 1 0 0 1 1 1 1
compose seconds values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 0 0 1 1 1 1 1 1
let count = length(moments)
let wrong = 0
let index = 0
while index lt count
  let moment = moments[index]
  let output = outputs[index]
  let input = inputs[index]
  let first = firsts[index]
  let second = seconds[index]
  let kept = 1

  * Read both copies of SO
  if output ge 0
    foreach node so1 so2
      meas tran reading find v($node) at=$&moment
      let kept = kept * ((output = 1) * (reading gt high) + (output = 0) * (reading lt low))
    end
  end

  * Read both copies of D, which hold while yn1 and yn2 differ
  foreach node xslice.d1 xslice.d2
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((input = 1) * (reading gt high) + (input = 0) * (reading lt low))
  end
  meas tran reading find v(xslice.xmux.yn1) at=$&moment
  let kept = kept * ((first = 1) * (reading gt high) + (first = 0) * (reading lt low))
  meas tran reading find v(xslice.xmux.yn2) at=$&moment
  let kept = kept * ((second = 1) * (reading gt high) + (second = 0) * (reading lt low))

  meas tran so1_value find v(so1) at=$&moment
  meas tran so2_value find v(so2) at=$&moment
  meas tran d1_value find v(xslice.d1) at=$&moment
  meas tran d2_value find v(xslice.d2) at=$&moment
  meas tran yn1_value find v(xslice.xmux.yn1) at=$&moment
  meas tran yn2_value find v(xslice.xmux.yn2) at=$&moment
  echo check $&moment so $&output d $&input yn $&first $&second so1 $&so1_value so2 $&so2_value d1 $&d1_value d2 $&d2_value yn1 $&yn1_value yn2 $&yn2_value kept $&kept
  let wrong = wrong + 1 - kept
  let index = index + 1
end
echo checks $&count wrong $&wrong
quit
.endc
.end
