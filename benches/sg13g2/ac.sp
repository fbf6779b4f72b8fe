scamp open-loop gain and unity-gain frequency, SG13G2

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

* OPERATING POINT
op
let vcmi_v = (v(inp) + v(inn))/2
let x1p_v = v(xdut.x1p)
let cs2_v = v(xdut.cs2)
print vcmi_v
print x1p_v
print cs2_v
let ocm_mv = 1000*((v(outp) + v(outn))/2 - v(vref))
print ocm_mv

* GAIN
ac dec 20 1 10g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10
meas ac unity_hz when gain=0
let ugf_mhz = unity_hz/1e6
print ugf_mhz
.endc

.end
