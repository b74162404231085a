* hzxor2_1 function, drive in the four agreeing input states and float in the twelve others
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Hold every output at a rail through a 10 kOhm switch until 2 ns, then release it
Vclose close 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
.model precharge sw vt={vdd/2} vh=0.1 ron=10k roff=1e15

* Wrap the cell with 5 fF, a current probe and a precharge switch on each output
.subckt state a1 a2 b1 b2 x1 x2 rail close vdd vss
Xcell a1 a2 b1 b2 x1 x2 vdd vss hzxor2_1
Cx1 x1 vss 5f
Cx2 x2 vss 5f
Vx1 x1 held1 0
Vx2 x2 held2 0
Sx1 held1 rail close vss precharge
Sx2 held2 rail close vss precharge
.ends

* Place each input state (A1 A2 B1 B2) twice, with the outputs precharged high (h1, h2) and low (l1, l2)
Xh0000 vss vss vss vss h1_0000 h2_0000 vdd close vdd vss state
Xl0000 vss vss vss vss l1_0000 l2_0000 vss close vdd vss state
Xh0001 vss vss vss vdd h1_0001 h2_0001 vdd close vdd vss state
Xl0001 vss vss vss vdd l1_0001 l2_0001 vss close vdd vss state
Xh0010 vss vss vdd vss h1_0010 h2_0010 vdd close vdd vss state
Xl0010 vss vss vdd vss l1_0010 l2_0010 vss close vdd vss state
Xh0011 vss vss vdd vdd h1_0011 h2_0011 vdd close vdd vss state
Xl0011 vss vss vdd vdd l1_0011 l2_0011 vss close vdd vss state
Xh0100 vss vdd vss vss h1_0100 h2_0100 vdd close vdd vss state
Xl0100 vss vdd vss vss l1_0100 l2_0100 vss close vdd vss state
Xh0101 vss vdd vss vdd h1_0101 h2_0101 vdd close vdd vss state
Xl0101 vss vdd vss vdd l1_0101 l2_0101 vss close vdd vss state
Xh0110 vss vdd vdd vss h1_0110 h2_0110 vdd close vdd vss state
Xl0110 vss vdd vdd vss l1_0110 l2_0110 vss close vdd vss state
Xh0111 vss vdd vdd vdd h1_0111 h2_0111 vdd close vdd vss state
Xl0111 vss vdd vdd vdd l1_0111 l2_0111 vss close vdd vss state
Xh1000 vdd vss vss vss h1_1000 h2_1000 vdd close vdd vss state
Xl1000 vdd vss vss vss l1_1000 l2_1000 vss close vdd vss state
Xh1001 vdd vss vss vdd h1_1001 h2_1001 vdd close vdd vss state
Xl1001 vdd vss vss vdd l1_1001 l2_1001 vss close vdd vss state
Xh1010 vdd vss vdd vss h1_1010 h2_1010 vdd close vdd vss state
Xl1010 vdd vss vdd vss l1_1010 l2_1010 vss close vdd vss state
Xh1011 vdd vss vdd vdd h1_1011 h2_1011 vdd close vdd vss state
Xl1011 vdd vss vdd vdd l1_1011 l2_1011 vss close vdd vss state
Xh1100 vdd vdd vss vss h1_1100 h2_1100 vdd close vdd vss state
Xl1100 vdd vdd vss vss l1_1100 l2_1100 vss close vdd vss state
Xh1101 vdd vdd vss vdd h1_1101 h2_1101 vdd close vdd vss state
Xl1101 vdd vdd vss vdd l1_1101 l2_1101 vss close vdd vss state
Xh1110 vdd vdd vdd vss h1_1110 h2_1110 vdd close vdd vss state
Xl1110 vdd vdd vdd vss l1_1110 l2_1110 vss close vdd vss state
Xh1111 vdd vdd vdd vdd h1_1111 h2_1111 vdd close vdd vss state
Xl1111 vdd vdd vdd vdd l1_1111 l2_1111 vss close vdd vss state

* Go straight to source stepping. The stack nodes between two off devices take gmin stepping several times the
* iterations, which would make this the slowest part of the run.
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 gminsteps=0 noopiter

.control
set num_threads=1
tran 10p 12n 0 1n

* Read the current that holds each output before the release, its level just after the release and at the end,
* and how far it rose and fell in between
foreach state 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  foreach level h l
    foreach copy 1 2
      set node = {$level}{$copy}_{$state}
      meas tran held find i(v.x{$level}{$state}.vx{$copy}) at=1n
      meas tran start find v($node) at=2.1n
      meas tran least min v($node) from=2.1n to=12n
      meas tran greatest max v($node) from=2.1n to=12n
      meas tran end find v($node) at=12n
      let rise = greatest - start
      let fall = start - least
      echo output $node $&held $&start $&end $&rise $&fall
    end
  end
end
echo outputs done
quit
.endc
.end
