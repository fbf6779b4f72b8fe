scamp ringing after small kicks, continuous hold network and clocked stage, SKY130

* LEVELS
.param vcmi=1.049 vref=1.084
.param kdiff=0 kcm=0 clocked=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vrst rst 0 0

* CLOCK AND KICKS
* Every run starts from the operating point with PHI1 high. Continuous runs: PHI1 stays high and the
* plates step at 20 ns. Clocked run: PHI1 falls at 60 ns, and the plates step at 100 ns inside a hold
* of 1.14 us.
vphi1 phi1 0 pwl(0 {vdd} 59.9n {vdd} 60n {vdd*(1 - clocked)})
vplatep platep 0 pwl(0 {vcmi} 19.9n {vcmi} 20n {vcmi + (1 - clocked)*(kcm + kdiff/2)}
+ 99.9n {vcmi + (1 - clocked)*(kcm + kdiff/2)} 100n {vcmi + kcm + kdiff/2})
vplaten platen 0 pwl(0 {vcmi} 19.9n {vcmi} 20n {vcmi + (1 - clocked)*(kcm - kdiff/2)}
+ 99.9n {vcmi + (1 - clocked)*(kcm - kdiff/2)} 100n {vcmi + kcm - kdiff/2})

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
* 100 MOhm to vcmi with the DC-only differential servo of the loopgain bench, frozen over the run
bbiasp biasp 0 V = {vcmi} - V(servo)/2
bbiasn biasn 0 V = {vcmi} + V(servo)/2
rbiasp inp biasp 100meg
rbiasn inn biasn 100meg
bsense sense 0 V = V(outp,outn)
rservo sense servo 1
cservo servo 0 1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save outp outn platep platen

* CONTINUOUS, DIFFERENTIAL KICK
alterparam kdiff=10m
reset
tran 0.1n 600n
wrdata kick_diff.txt v(outp) v(outn) v(platep) v(platen)
destroy all

* CONTINUOUS, COMMON-MODE KICK
alterparam kdiff=0
alterparam kcm=10m
reset
tran 0.1n 600n
wrdata kick_cm.txt v(outp) v(outn) v(platep) v(platen)
destroy all

* CLOCKED, DIFFERENTIAL KICK IN THE HOLD
alterparam kcm=0
alterparam clocked=1
alterparam kdiff=10m
reset
tran 0.1n 1200n
wrdata kick_clocked.txt v(outp) v(outn) v(platep) v(platen)
.endc

.end
