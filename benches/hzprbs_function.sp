* hzprbs_1 function, load and shift of SI xor FB
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive every input copy through a kit buffer
* The clock rises at 2, 6, 10, ... 26 ns. LOAD is high to 4.5 ns with P high and from 19 to 23 ns with P low.
* The shifts at 6, 10, 14 and 18 ns take SI and FB at 00, 10, 11 and 01, and the one at 26 ns at 01.
Vclock clock_in 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Vshift shift_in 0 PWL(0 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0)
Vfeedback feedback_in 0 PWL(0 0 11n 0 11.05n {vdd})
Vparallel parallel_in 0 PWL(0 {vdd} 19n {vdd} 19.05n 0)
Vload load_in 0 PWL(0 {vdd} 4.5n {vdd} 4.55n 0 19n 0 19.05n {vdd} 23n {vdd} 23.05n 0)
Xclock1 clk1 clock_in vdd vss sg13g2_buf_1
Xclock2 clk2 clock_in vdd vss sg13g2_buf_1
Xshift1 si1 shift_in vdd vss sg13g2_buf_1
Xshift2 si2 shift_in vdd vss sg13g2_buf_1
Xfeedback1 fb1 feedback_in vdd vss sg13g2_buf_1
Xfeedback2 fb2 feedback_in vdd vss sg13g2_buf_1
Xparallel1 p1 parallel_in vdd vss sg13g2_buf_1
Xparallel2 p2 parallel_in vdd vss sg13g2_buf_1
Xload1 load1 load_in vdd vss sg13g2_buf_1
Xload2 load2 load_in vdd vss sg13g2_buf_1
Xslice si1 si2 so1 so2 clk1 clk2 load1 load2 p1 p2 fb1 fb2 vdd vss hzprbs_1
Cso1 so1 vss 2f
Cso2 so2 vss 2f

.options method=gear abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
set num_threads=1

* Name the supply vector apart from node vdd
let supply = @VDD@
let low = 0.3 * supply
let high = 0.7 * supply
tran 1p 28.5n 0 20p

* Read SO and the flip-flop's D before each clock edge and before the next change. SO is not read before the
* first edge, which writes it (-1).
compose moments values 1.9n 3.9n 5.9n 7.9n 9.9n 11.9n 13.9n 15.9n 17.9n 19.9n 21.9n 23.9n 25.9n 27.9n
compose outputs values -1 1 1 0 0 1 1 0 0 1 1 0 0 1
compose inputs values 1 1 0 1 1 0 0 1 1 0 0 1 1 1
let count = length(moments)
let wrong = 0
let index = 0
while index lt count
  let moment = moments[index]
  let output = outputs[index]
  let input = inputs[index]
  let kept = 1

  * Read both copies of SO and of D
  if output ge 0
    foreach node so1 so2
      meas tran reading find v($node) at=$&moment
      let kept = kept * ((output = 1) * (reading gt high) + (output = 0) * (reading lt low))
    end
  end
  foreach node xslice.xbit.d1 xslice.xbit.d2
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((input = 1) * (reading gt high) + (input = 0) * (reading lt low))
  end

  meas tran so1_value find v(so1) at=$&moment
  meas tran so2_value find v(so2) at=$&moment
  meas tran d1_value find v(xslice.xbit.d1) at=$&moment
  meas tran d2_value find v(xslice.xbit.d2) at=$&moment
  echo check $&moment so $&output d $&input so1 $&so1_value so2 $&so2_value d1 $&d1_value d2 $&d2_value kept $&kept
  let wrong = wrong + 1 - kept
  let index = index + 1
end
echo checks $&count wrong $&wrong
quit
.endc
.end
