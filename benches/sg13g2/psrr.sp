scamp supply rejection at 1 MHz, open loop, SG13G2

* LEVELS
.param vcmi=0.552 vref=0.622

* SUPPLY, BIAS AND CLOCKS
* PHI1 high and RST low keep both common-mode loops running
vsupply vdd 0 dc {vdd} ac 0
ibias vdd ibias 10u
vref vref 0 {vref}
vphi1 phi1 0 {vdd}
vrst rst 0 0

* INPUTS AND SERVO
* The servo closes the differential loop at DC alone. Its 1e6 s time constant leaves every analysed
* frequency open loop, and the input common mode stays at vcmi.
vdrive drive 0 dc 0 ac 1
binp inp 0 V = {vcmi} + V(drive)/2 - V(servo)/2
binn inn 0 V = {vcmi} - V(drive)/2 + V(servo)/2
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6

* AMPLIFIER AND LOADS
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1

* SIGNAL GAIN
ac lin 1 1meg 1meg

* SUPPLY GAIN
alter @vdrive[acmag]=0
alter @vsupply[acmag]=1
ac lin 1 1meg 1meg

* REJECTION
* Both figures divide a gain from the differential input by one from VDD. psrr_db takes the
* differential output and psrr_se_db takes OUTP alone.
let psrr_db = db((ac1.v(outp) - ac1.v(outn))/(ac2.v(outp) - ac2.v(outn)))
let psrr_se_db = db(ac1.v(outp)/ac2.v(outp))
print psrr_db
print psrr_se_db
.endc

.end
