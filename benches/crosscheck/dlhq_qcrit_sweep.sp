* sg13g2_dlhq_1 critical charge on qint, swept in 0.02 fC steps
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

* Include the cell ahead of the kit library, because ngspice keeps the first definition of a subcircuit
.include @NETLIST@
.include sg13g2_stdcell.spice

Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Drive GATE and D through kit buffers and load Q
Vgate gate_in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vdata data_in 0 PWL(0 0 1.5n 0 1.55n {vdd})
Xgate gate gate_in vdd vss sg13g2_buf_1
Xdata d data_in vdd vss sg13g2_buf_1
Xlatch q d gate vdd vss sg13g2_dlhq_1
Cq q vss 2f

* Strike qint at 3 ns
Ihit 0 xlatch.qint EXP(0 0 3n 10p 3n 100p)

.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 noinit

.control
set num_threads=1

* Name the supply vector apart from node vdd, whose voltage would hide it after each run
let supply = @VDD@
let step_fc = 0.02
let steps = 60

* Start stored0 and stored1 below their flips at tt (17.44 fC and 11.14 fC), so that the first step holds
compose start_fc values 16.80 10.60

foreach stored 0 1
  * Write the state and move D to the other level after the gate closes
  let old = $stored * supply
  let new = supply - old
  let sign = 1 - 2 * $stored
  alter @vdata[pwl] = [ 0 $&old 1.5n $&old 1.55n $&new ]
  let charge = start_fc[$stored]
  echo stored$stored: sweep from $&charge fC

  * Raise the charge until qint reads another level or none 10 ns after the strike
  let count = 0
  let flipped = 0
  while count lt steps
    let charge = start_fc[$stored] + step_fc * count
    let amplitude = sign * charge * 1e-15 / 90e-12
    alter @ihit[exp] = [ 0 $&amplitude 3n 10p 3n 100p ]
    tran 1p 13.1n 0 10p
    meas tran after find v(xlatch.qint) at=13n
    let kept = $stored * (after gt 0.7 * supply) + (1 - $stored) * (after lt 0.3 * supply)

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
