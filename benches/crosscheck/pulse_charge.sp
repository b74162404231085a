* Injected charge of the upset bench's pulses
Vhold hit 0 0

* Keep a quiet source of each shape on the node, as the bench does, because their breakpoints set the time points
Idexp 0 hit EXP(0 0 3n 10p 3n 100p)
Irect 0 hit PULSE(0 0 3n 50p 50p 50p 1)

.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 noinit

.control
set num_threads=1
set numdgt=10

* Arm the 1000 fC double exponential, 11.11 mA over the 90 ps between its time constants
alter @idexp[exp] = [ 0 11.1111111111m 3n 10p 3n 100p ]

* Integrate it at the bench step and at 1 ps, in fC
tran 1p 13.1n 0 10p
meas tran charge integ i(vhold)
let dexp_at_10ps = charge * 1e15
print dexp_at_10ps
destroy all

tran 1p 13.1n 0 1p
meas tran charge integ i(vhold)
let dexp_at_1ps = charge * 1e15
print dexp_at_1ps
destroy all

* Quiet the double exponential and integrate each 10 mA rectangle
alter @idexp[exp] = [ 0 0 3n 10p 3n 100p ]

alter @irect[pulse] = [ 0 10m 3n 50p 50p 50p 1 ]
tran 1p 13.25n 0 10p
meas tran charge integ i(vhold)
let rect_50ps = charge * 1e15
print rect_50ps
destroy all

alter @irect[pulse] = [ 0 10m 3n 50p 50p 500p 1 ]
tran 1p 13.7n 0 10p
meas tran charge integ i(vhold)
let rect_500ps = charge * 1e15
print rect_500ps
destroy all

alter @irect[pulse] = [ 0 10m 3n 50p 50p 5000p 1 ]
tran 1p 18.2n 0 10p
meas tran charge integ i(vhold)
let rect_5000ps = charge * 1e15
print rect_5000ps
destroy all

alter @irect[pulse] = [ 0 0 3n 50p 50p 50p 1 ]

quit
.endc
.end
