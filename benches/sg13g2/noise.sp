scamp input-referred noise at 1 MHz, open loop, SG13G2

* LEVELS
.param vcmi=0.552 vref=0.622

* SUPPLY, BIAS AND CLOCKS
* PHI1 high and RST low keep both common-mode loops running
vsupply vdd 0 {vdd}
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

* NOISE
* one point at 1 MHz, referred to vdrive, the differential input
noise v(outp,outn) vdrive lin 1 1meg 1meg
setplot noise1
let vin_nv_rthz = inoise_spectrum*1e9
print vin_nv_rthz
.endc

.end
