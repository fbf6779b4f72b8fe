scamp settling of a 1 V differential step in the gain-of-2 hold network, SG13G2

* LEVELS
.param vcmi=0.552 vref=0.622 vstep=1
.param prepare=0 dstart=0 g9start=0 hstart=0 x1pstart=0 x1nstart=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}

* CLOCKS AND STEPS
* RST stays low. PHI1 refreshes both common-mode loops from 10 to 60 ns with the output at zero, since
* A3 senses each output against vref and reads the common mode only near zero differential. In the
* hold phase Ci's plates first take the output to -0.5 V at 70 ns, then step by 1 V differential at
* 120 ns, so the output moves to +0.5 V without a reset between.
vphi1 phi1 0 pwl(0 {prepare*vdd} 9.9n {prepare*vdd} 10n {vdd} 59.9n {vdd} 60n {prepare*vdd})
vrst rst 0 0
vplatep platep 0 pwl(0 {vref} 70n {vref} 70.1n {vref - vstep/4} 120n {vref - vstep/4} 120.1n {vref + vstep/4})
vplaten platen 0 pwl(0 {vref} 70n {vref} 70.1n {vref + vstep/4} 120n {vref + vstep/4} 120.1n {vref - vstep/4})

* AMPLIFIER AND LOADS
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp
cloadp outp 0 1p
cloadn outn 0 1p

* HOLD NETWORK
* Co returns OUTN to INP, as in the hold phase of the flip-around stage
cip inp platep 1p
cin inn platen 1p
cop inp outn 1p
con inn outp 1p

* SUMMING-NODE BIAS
* 100 MOhm to vcmi sets the summing nodes' DC level, and the servo moves them apart at DC alone, so that
* an offset does not rail the outputs in the operating point. Both are frozen over the run.
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6

* START
* D, G9, X1 and A3's integrator output H come from an operating point with PHI1 high, since the run
* starts in the hold phase. With D held, nothing sets X1's common mode at DC, and with the outputs set by
* .ic nothing sets H, so an operating point finds either near a rail.
.ic v(xdut.d)={dstart} v(xdut.g9)={g9start} v(xdut.xa3.h)={hstart} v(xdut.x1p)={x1pstart} v(xdut.x1n)={x1nstart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* HELD LEVELS
alterparam prepare=1
reset
op
let dlevel = v(xdut.d)
let g9level = v(xdut.g9)
let hlevel = v(xdut.xa3.h)
let x1plevel = v(xdut.x1p)
let x1nlevel = v(xdut.x1n)
alterparam prepare=0
alterparam dstart=$&dlevel
alterparam g9start=$&g9level
alterparam hstart=$&hlevel
alterparam x1pstart=$&x1plevel
alterparam x1nstart=$&x1nlevel
reset

* STEP
save outp outn platep platen
* 0.5 ns steps in CI; 0.1 ns moved settle_ns by less than 0.05 ns on the stand-in
tran 0.5n 270n
wrdata step.txt v(outp) v(outn) v(platep) v(platen)
.endc

.end
