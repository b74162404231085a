* hzser_1 function, load and shift, and the multiplexer holding while a pair disagrees
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive every input copy through a kit buffer
* The clock rises at 2, 6, 10, ... 30 ns. LOAD is high to 4.5 ns and from 12.5 ns, except LOAD2 from 16.3 to
* 20.3 ns and LOAD1 from 24.3 to 28.3 ns, and P1 alone rises at 30.5 ns. While a pair differs, D must hold.
* Note that the multiplexer drives Y low whenever P and SI are both low, whatever LOAD holds, so both
* LOAD phases keep one of them high.
Vclock clock_in 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Vshift shift_in 0 PWL(0 0 8.5n 0 8.55n {vdd} 24.8n {vdd} 24.85n 0)
Vparallel1 parallel1_in 0 PWL(0 {vdd} 8.5n {vdd} 8.55n 0 16.8n 0 16.85n {vdd} 28.8n {vdd} 28.85n 0
+ 30.5n 0 30.55n {vdd})
Vparallel2 parallel2_in 0 PWL(0 {vdd} 8.5n {vdd} 8.55n 0 16.8n 0 16.85n {vdd} 28.8n {vdd} 28.85n 0)
Vload1 load1_in 0 PWL(0 {vdd} 4.5n {vdd} 4.55n 0 12.5n 0 12.55n {vdd} 24.3n {vdd} 24.35n 0 28.3n 0 28.35n {vdd})
Vload2 load2_in 0 PWL(0 {vdd} 4.5n {vdd} 4.55n 0 12.5n 0 12.55n {vdd} 16.3n {vdd} 16.35n 0 20.3n 0 20.35n {vdd})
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
tran 1p 32.5n 0 20p

* Read SO, the flip-flop's D and the multiplexer's inverted output before each clock edge and before the
* next change. The output is not read before the first edge, which writes it (-1).
compose moments values 1.9n 3.9n 5.9n 7.9n 9.9n 11.9n 13.9n 15.9n 17.9n 19.9n 21.9n 23.9n 25.9n 27.9n 29.9n 31.9n
compose outputs values -1 1 1 0 0 1 1 0 0 0 0 1 1 1 1 0
compose inputs values 1 1 0 0 1 1 0 0 0 0 1 1 1 1 0 0
let count = length(moments)
let wrong = 0
let index = 0
while index lt count
  let moment = moments[index]
  let output = outputs[index]
  let input = inputs[index]
  let kept = 1

  * Read both copies of SO
  if output ge 0
    foreach node so1 so2
      meas tran reading find v($node) at=$&moment
      let kept = kept * ((output = 1) * (reading gt high) + (output = 0) * (reading lt low))
    end
  end

  * Read both copies of D and of the multiplexer's inverted output
  foreach node xslice.d1 xslice.d2
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((input = 1) * (reading gt high) + (input = 0) * (reading lt low))
  end
  foreach node xslice.xmux.yn1 xslice.xmux.yn2
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((input = 0) * (reading gt high) + (input = 1) * (reading lt low))
  end

  meas tran so1_value find v(so1) at=$&moment
  meas tran so2_value find v(so2) at=$&moment
  meas tran d1_value find v(xslice.d1) at=$&moment
  meas tran d2_value find v(xslice.d2) at=$&moment
  echo check $&moment so $&output d $&input so1 $&so1_value so2 $&so2_value d1 $&d1_value d2 $&d2_value kept $&kept
  let wrong = wrong + 1 - kept
  let index = index + 1
end
echo checks $&count wrong $&wrong
quit
.endc
.end
