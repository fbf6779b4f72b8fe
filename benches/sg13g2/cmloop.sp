scamp common-mode loops from an IBIAS step and a VREF step, SG13G2

* LEVELS
.param vcmi=0.552 vref=0.622

* SUPPLY, BIAS AND CLOCKS
* PHI1 high and RST low keep both common-mode loops running. The first run steps IBIAS by 0.5 uA and
* the second VREF by 10 mV, each 10 ns in, from step sources added to the levels.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
istep vdd ibias pulse(0 0.5u 10n 0.1n 0.1n 1 2)
vref vref vstep {vref}
vstep vstep 0 pulse(0 0 10n 0.1n 0.1n 1 2)
vphi1 phi1 0 {vdd}
vrst rst 0 0
vcm vcm 0 {vcmi}

* AMPLIFIER
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp

* FEEDBACK NETWORK AND LOADS
* the gain-of-2 hold configuration of the loopgain bench, without its probe
cop outp inn 1p
con outn inp 1p
cip inp vcm 1p
cin inn vcm 1p
cloadp outp 0 1p
cloadn outn 0 1p

* SUMMING-NODE BIAS
* 100 MOhm to vcmi, with the DC-only differential servo of the loopgain bench
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6

* TOLERANCE
* Ringing peaks are read down to 0.2 % of an excursion of a few millivolts, so the records keep ten
* digits. A relative tolerance of 1e-6 lets the time step follow the ringing under a 1 ns ceiling. That
* reads the overshoot within 0.05 degrees of a 0.2 ns ceiling at 1e-5, in less time.
.options reltol=1e-6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

* FIRST LOOP
* 600 ns, because on SG13G2 at ss_hot the X1 common mode still moves by 0.15 % of its excursion at 360 ns
save all @istep[current]
tran 0.2n 600n 0 1n
wrdata cmloop_ibias.txt v(xdut.x1p) v(xdut.x1n) @istep[current]

* SECOND LOOP
alter @istep[pulse] = [ 0 0 10n 0.1n 0.1n 1 2 ]
alter @vstep[pulse] = [ 0 10m 10n 0.1n 0.1n 1 2 ]
tran 0.2n 400n 0 1n
wrdata cmloop_vref.txt v(outp) v(outn) v(vref)
.endc

.end
