* hzdff_1 function, capture on the rising clock edge and hold in both clock phases
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive both clock copies and both data copies through kit buffers
* The clock rises at 2, 6, 10 and 14 ns and falls at 4, 8, 12 and 16 ns. D moves while the clock is high
* (3 and 7 ns) and while it is low (8.5, 9, 12.5 ns), never within 0.5 ns of a clock edge.
Vclock clock_in 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0)
Vdata data_in 0 PWL(0 {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 8.5n {vdd} 8.55n 0 9n 0 9.05n {vdd}
+ 12.5n {vdd} 12.55n 0)
Xclock1 clk1 clock_in vdd vss sg13g2_buf_1
Xclock2 clk2 clock_in vdd vss sg13g2_buf_1
Xdata1 d1 data_in vdd vss sg13g2_buf_1
Xdata2 d2 data_in vdd vss sg13g2_buf_1
Xdff d1 d2 clk1 clk2 q1 q2 vdd vss hzdff_1
Cq1 q1 vss 2f
Cq2 q2 vss 2f

.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18

.control
set num_threads=1

* Name the supply vector apart from node vdd
let supply = @VDD@
let low = 0.3 * supply
let high = 0.7 * supply
tran 1p 18n 0 10p

* Read every node at 14 moments between the edges, at least 0.4 ns after the last one, with the value that Q must
* hold there and the value of the master, which follows D while the clock is low
compose moments values 2.9n 3.9n 5.9n 6.9n 7.9n 8.4n 8.9n 9.9n 10.9n 12.4n 13.9n 14.9n 15.9n 17.9n
compose expected values 1 1 1 0 0 0 0 0 1 1 1 0 0 0
compose masters values 1 1 0 0 0 1 0 1 1 1 0 0 0 0
let count = length(moments)
let wrong = 0
let index = 0
while index lt count
  let moment = moments[index]
  let value = expected[index]
  let master = masters[index]

  * Read Q and the slave, which hold the value, with sq3 and sq4 at its inverse
  let kept = 1
  foreach node q1 q2 xdff.sq1 xdff.sq2 xdff.sq11 xdff.sq22
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((value = 1) * (reading gt high) + (value = 0) * (reading lt low))
  end
  foreach node xdff.sq3 xdff.sq4
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((value = 0) * (reading gt high) + (value = 1) * (reading lt low))
  end

  * Read the master in the same way
  foreach node xdff.mq1 xdff.mq2 xdff.mq11 xdff.mq22
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((master = 1) * (reading gt high) + (master = 0) * (reading lt low))
  end
  foreach node xdff.mq3 xdff.mq4
    meas tran reading find v($node) at=$&moment
    let kept = kept * ((master = 0) * (reading gt high) + (master = 1) * (reading lt low))
  end

  meas tran q1_value find v(q1) at=$&moment
  meas tran q2_value find v(q2) at=$&moment
  echo check $&moment q $&value master $&master q1 $&q1_value q2 $&q2_value kept $&kept
  let wrong = wrong + 1 - kept
  let index = index + 1
end
echo checks $&count wrong $&wrong
quit
.endc
.end
