* hzdes_1 function, shift and the hold latch, which follows SO only while EN is high and CLK low
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive every input copy through a kit buffer
* The clock rises at 2, 6, 10, ... 30 ns and SI moves while it is high. EN is launched after a rising edge,
* low from 10.5 to 14.5 ns, and the copies differ with EN2 low from 18.5 to 22.5 ns and EN1 low from 26.5
* to 30.5 ns. While they differ, Q must hold.
Vclock clock_in 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
Vshift shift_in 0 PWL(0 {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 15n {vdd} 15.05n 0 23n 0 23.05n {vdd})
Venable1 enable1_in 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd} 26.5n {vdd} 26.55n 0 30.5n 0
+ 30.55n {vdd})
Venable2 enable2_in 0 PWL(0 {vdd} 10.5n {vdd} 10.55n 0 14.5n 0 14.55n {vdd} 18.5n {vdd} 18.55n 0 22.5n 0
+ 22.55n {vdd})
Xclock1 clk1 clock_in vdd vss sg13g2_buf_1
Xclock2 clk2 clock_in vdd vss sg13g2_buf_1
Xshift1 si1 shift_in vdd vss sg13g2_buf_1
Xshift2 si2 shift_in vdd vss sg13g2_buf_1
Xenable1 en1 enable1_in vdd vss sg13g2_buf_1
Xenable2 en2 enable2_in vdd vss sg13g2_buf_1
Xslice si1 si2 so1 so2 clk1 clk2 en1 en2 q1 q2 vdd vss hzdes_1
Cso1 so1 vss 2f
Cso2 so2 vss 2f
Cq1 q1 vss 2f
Cq2 q2 vss 2f

.options method=gear abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
set num_threads=1

* Name the supply vector apart from node vdd
let supply = @VDD@
let low = 0.3 * supply
let high = 0.7 * supply
tran 1p 34.5n 0 20p

* Read SO and Q before each clock edge. Q is not read before the first open phase, which writes it (-1).
compose moments values 3.9n 5.9n 7.9n 9.9n 11.9n 13.9n 15.9n 17.9n 19.9n 21.9n 23.9n 25.9n 27.9n 29.9n 31.9n 33.9n
compose shifted values 1 1 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose held values -1 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1
let count = length(moments)
let wrong = 0
let index = 0
while index lt count
  let moment = moments[index]
  let output = shifted[index]
  let word = held[index]
  let kept = 1

  * Read both copies of SO and of Q
  foreach node so1 so2
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((output = 1) * (reading gt high) + (output = 0) * (reading lt low))
  end
  if word ge 0
    foreach node q1 q2
      meas tran reading find v($node) at=$&moment
      let kept = kept * ((word = 1) * (reading gt high) + (word = 0) * (reading lt low))
    end
  end

  meas tran so1_value find v(so1) at=$&moment
  meas tran so2_value find v(so2) at=$&moment
  meas tran q1_value find v(q1) at=$&moment
  meas tran q2_value find v(q2) at=$&moment
  echo check $&moment so $&output q $&word so1 $&so1_value so2 $&so2_value q1 $&q1_value q2 $&q2_value kept $&kept
  let wrong = wrong + 1 - kept
  let index = index + 1
end
echo checks $&count wrong $&wrong
quit
.endc
.end
