common-mode loop margin by a Tian probe inside the stand-in, hold configuration, SKY130

* The test writes probed.sp, a copy of the stand-in whose switch S2 or S3 drives the held node through
* the probe VT (voltage) and IT (current), and levels.sp, the levels of the SKY130 cmloop bench. It puts
* the held node's name in place of HELD.
.include probed.sp
.include levels.sp
.param vdd=1.8 vinj=1 iinj=0

* SUPPLY, BIAS AND CLOCKS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vphi1 phi1 0 {vdd}
vrst rst 0 0
vcm vcm 0 {vcmi}

* AMPLIFIER AND NETWORK
* as in the cmloop bench
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp
cop outp inn 1p
con outn inp 1p
cip inp vcm 1p
cin inn vcm 1p
cloadp outp 0 1p
cloadn outn 0 1p
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6

.control
set num_threads=1
ac dec 50 10k 10g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 50 10k 10g
let tv = -ac1.v(xdut.HELDs)/ac1.v(xdut.HELD)
let into = ac2.v.xdut.vt#branch
let ti = into/(1 - into)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac crossover_hz when tmag=1
meas ac phase_deg find tphase when tmag=1
let margin_deg = 180 + phase_deg
print margin_deg
.endc

.end
