* hzlat_1 critical charge of nq3 with nq4 struck together, swept in 0.05 fC steps
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive both gate copies and both data copies through kit buffers
Vgate gate_in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vdata data_in 0 PWL(0 0 1.5n 0 1.55n {vdd})
Xgate1 gate1 gate_in vdd vss sg13g2_buf_1
Xgate2 gate2 gate_in vdd vss sg13g2_buf_1
Xdata1 d1 data_in vdd vss sg13g2_buf_1
Xdata2 d2 data_in vdd vss sg13g2_buf_1
Xlatch d1 d2 gate1 gate2 q1 q2 vdd vss hzlat_1
Cq1 q1 vss 2f
Cq2 q2 vss 2f

* Strike nq3 and nq4 together at 3 ns with equal charge
Ihit3 0 xlatch.nq3 EXP(0 0 3n 10p 3n 100p)
Ihit4 0 xlatch.nq4 EXP(0 0 3n 10p 3n 100p)

.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 noinit

.control
set num_threads=1

* Name the supply vector apart from node vdd, whose voltage would hide it after each run
let supply = @VDD@
let low = 0.3 * supply
let high = 0.7 * supply
let step_fc = 0.05
let steps = 40

* Start stored0 and stored1 below their flips at tt (27.63 fC and 32.93 fC in the study), so that the first step holds
compose start_fc values 26.80 32.10

foreach stored 0 1
  * Write the state, move D to the other level after the gates close and pull both nodes away from their level
  let old = $stored * supply
  let new = supply - old
  let sign = 2 * $stored - 1
  alter @vdata[pwl] = [ 0 $&old 1.5n $&old 1.55n $&new ]
  let charge = start_fc[$stored]
  echo stored$stored: sweep from $&charge fC

  let count = 0
  let flipped = 0
  while count lt steps
    let charge = start_fc[$stored] + step_fc * count
    let amplitude = sign * charge * 1e-15 / 90e-12
    alter @ihit3[exp] = [ 0 $&amplitude 3n 10p 3n 100p ]
    alter @ihit4[exp] = [ 0 $&amplitude 3n 10p 3n 100p ]
    tran 1p 13.1n 0 10p

    * Each storage node must read the level it held before the strike, 10 ns after it
    let kept = 1
    foreach node nq1 nq2 nq11 nq22 nq3 nq4
      meas tran before find v(xlatch.$node) at=3n
      meas tran after find v(xlatch.$node) at=13n
      let kept = kept * ((before lt low) * (after lt low) + (before gt high) * (after gt high))
    end

    * Keep the verdict in a variable, because destroy also removes the vectors of the run
    set kept = "$&kept"
    destroy all
    if $kept = 0
      let flipped = 1
      break
    end
    let held = charge
    let count = count + 1
  end

  * Print the bracket, or why there is none
  if flipped = 0
    echo stored$stored: no flip found up to $&charge fC
  else
    if count = 0
      echo stored$stored: the start charge of $&charge fC already flips
    else
      let held_stored$stored = held
      let flipped_stored$stored = charge
      print held_stored$stored flipped_stored$stored
    end
  end
end

quit
.endc
.end
