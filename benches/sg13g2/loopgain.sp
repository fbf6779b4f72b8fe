scamp loop gain of the gain-of-2 hold configuration, SG13G2

* LEVELS
.param vcmi=0.552 vref=0.622

* SUPPLY, BIAS AND CLOCKS
* PHI1 high and RST low keep both common-mode loops running
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vphi1 phi1 0 {vdd}
vrst rst 0 0
vcm vcm 0 {vcmi}

* AMPLIFIER
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp

* PROBE
* Differential Tian probe between the amplifier's outputs and the network. The voltage run drives
* 0.5 V on each side in opposite phase, the current run 0.5 A into each side in opposite phase.
vprobep fp outp dc 0 ac 0.5
vproben fn outn dc 0 ac 0.5 180
iprobep 0 fp dc 0 ac 0
iproben 0 fn dc 0 ac 0 180

* FEEDBACK NETWORK AND LOADS
* OUTP follows INP, so Co returns OUTP to INN
cop fp inn 1p
con fn inp 1p
cip inp vcm 1p
cin inn vcm 1p
cloadp fp 0 1p
cloadn fn 0 1p

* SUMMING-NODE BIAS
* 100 MOhm to vcmi sets the summing nodes' DC level. The SG13G2 input pair draws a few picoamperes of
* gate current, which would pull the nodes 5.5 mV low through 1 GOhm, so sump_v and sumn_v print what
* is left. The servo moves them apart at DC alone, so that an offset does not rail the outputs while Co
* is open. Its 1e6 s time constant is gone above 1 mHz.
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(fp,fn)
rservo sense servo 1
cservo servo 0 1e6

.control
set num_threads=1

* OPERATING POINT
op
let sump_v = v(inp)
let sumn_v = v(inn)
print sump_v
print sumn_v

* CI = 1 PF
ac dec 40 1k 10g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=0.5
alter @iproben[acmag]=0.5
ac dec 40 1k 10g
let tv = -(ac1.v(outp) - ac1.v(outn))/(ac1.v(fp) - ac1.v(fn))
let amp = ac2.i(vprobep) - ac2.i(vproben)
let ti = amp/(1 - amp)
* voltage and current ratios combined as in Tian's method
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac crossover_hz when tmag=1
meas ac phase_deg find tphase when tmag=1
let pm_deg = 180 + phase_deg
let crossover_mhz = crossover_hz/1e6
print pm_deg
print crossover_mhz

* CI = 0.5 PF, THE -6 DB CODE
alter cip 0.5p
alter cin 0.5p
alter @vprobep[acmag]=0.5
alter @vproben[acmag]=0.5
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
ac dec 40 1k 10g
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=0.5
alter @iproben[acmag]=0.5
ac dec 40 1k 10g
let tv = -(ac3.v(outp) - ac3.v(outn))/(ac3.v(fp) - ac3.v(fn))
let amp = ac4.i(vprobep) - ac4.i(vproben)
let ti = amp/(1 - amp)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac crossover_att6_hz when tmag=1
meas ac phase_att6_deg find tphase when tmag=1
let pm_att6_deg = 180 + phase_att6_deg
let crossover_att6_mhz = crossover_att6_hz/1e6
print pm_att6_deg
print crossover_att6_mhz
.endc

.end
