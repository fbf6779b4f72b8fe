scamp supply current of the gain-of-2 stage at 10 MHz, SG13G2

* LEVELS
* 0.2 V differential input, so the held output is -0.4 V differential
.param vcmi=0.552 vref=0.622 vd=0.2
.param prepare=0 dstart=0 g9start=0 hstart=0 x1pstart=0 x1nstart=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vcm vcm 0 {vcmi}
vsigp sigp 0 {vcmi + vd/2}
vsign sign 0 {vcmi - vd/2}

* CLOCKS
* A 100 ns cycle starts in the hold phase, from 0 to 48.9 ns, and samples from 50.1 to 98.9 ns, so
* the phases stay about 1 ns apart. PHI1 and RST follow the sampling phase. prepare=1 holds every clock
* in the sampling phase at DC.
vsample sample 0 pulse({prepare} 1 50n 0.1n 0.1n 48.8n 100n)
vhold hold 0 pulse({1 - prepare} 0 48.9n 0.1n 0.1n 50.9n 100n)
bphi1 phi1 0 V = {vdd}*V(sample)
brst rst 0 V = {vdd}*V(sample)

* AMPLIFIER AND LOADS
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp
cloadp outp 0 1p
cloadn outn 0 1p

* FLIP-AROUND STAGE
* Ci and Co sample the input while the summing nodes are reset to vcmi. In the hold phase Co returns
* the opposite output to its summing node and Ci goes to vcmi, the reference of a middle code.
cip inp bip 1p
cop inp bop 1p
cin inn bin 1p
con inn bon 1p
ssampleip bip sigp sample 0 switch
ssampleop bop sigp sample 0 switch
ssamplein bin sign sample 0 switch
ssampleon bon sign sample 0 switch
sresetp inp vcm sample 0 switch
sresetn inn vcm sample 0 switch
sholdip bip vcm hold 0 switch
sholdin bin vcm hold 0 switch
sholdop bop outn hold 0 switch
sholdon bon outp hold 0 switch
.model switch sw vt=0.5 vh=0 ron=100 roff=1e12

* START
* D, G9, X1 and A3's integrator output H come from an operating point in the sampling phase, the outputs
* from the held differential. With D held, nothing sets X1's common mode at DC, and with the outputs set
* by .ic nothing sets H, so an operating point finds either near a rail. In the hold phase Co carries the
* output common mode onto the summing nodes, which then sit at (vcmi + vref)/2 and not at vcmi.
.ic v(xdut.d)={dstart} v(xdut.g9)={g9start} v(xdut.xa3.h)={hstart} v(xdut.x1p)={x1pstart} v(xdut.x1n)={x1nstart}
.ic v(outp)={vref - vd} v(outn)={vref + vd} v(inp)={(vcmi + vref)/2} v(inn)={(vcmi + vref)/2}

.control
set num_threads=1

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

* TWO CYCLES
* 0.5 ns steps in CI; 0.1 ns moved the current by less than 0.1 % on the stand-in
tran 0.5n 200n
meas tran idd_a avg i(vsupply) from=100n to=200n
let idd_ma = -idd_a*1e3
print idd_ma
.endc

.end
