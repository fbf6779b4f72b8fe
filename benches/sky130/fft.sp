scamp SFDR of the gain-of-2 stage, 32 coherent samples at 10 MHz, SKY130

* LEVELS
.param vcmi=1.049 vref=1.084 vpeak=0.8 fin={7/32*10meg}
.param prepare=0 dstart=0 g9start=0 hstart=0 x1pstart=0 x1nstart=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 {vref}
vcm vcm 0 {vcmi}

* CLOCKS
* A 100 ns cycle starts in the hold phase, from 0 to 48.9 ns, and samples from 50.1 to 98.9 ns. PHI1 and
* RST follow the sampling phase. prepare=1 holds every clock in the sampling phase at DC.
vsample sample 0 pulse({prepare} 1 50n 0.1n 0.1n 48.8n 100n)
vhold hold 0 pulse({1 - prepare} 0 48.9n 0.1n 0.1n 50.9n 100n)
bphi1 phi1 0 V = {vdd}*V(sample)
brst rst 0 V = {vdd}*V(sample)

* INPUT
* A sine of 7 cycles in 32 samples at 10 MHz, 2.1875 MHz, that holds the output at the swing row's
* extreme (0.8 V differential peak). The first hold phase, from .ic, is not read.
bsigp sigp 0 V = {vref} + {vpeak/4}*sin(2*pi*{fin}*time)
bsign sign 0 V = {vref} - {vpeak/4}*sin(2*pi*{fin}*time)

* AMPLIFIER AND LOADS
xdut vdd 0 inp inn outp outn vref ibias phi1 rst scamp
cloadp outp 0 1p
cloadn outn 0 1p

* FLIP-AROUND STAGE
* Ci and Co sample the input while the summing nodes are reset to vcmi. In the hold phase Co returns
* the opposite output to its summing node and Ci goes to vref, the reference of a middle code.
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
sholdip bip vref hold 0 switch
sholdin bin vref hold 0 switch
sholdop bop outn hold 0 switch
sholdon bon outp hold 0 switch
.model switch sw vt=0.5 vh=0 ron=100 roff=1e12

* START
* D, G9, X1 and A3's integrator output H come from an operating point in the sampling phase. With D held,
* nothing sets X1's common mode at DC, and with the outputs set by .ic nothing sets H, so an operating
* point finds either near a rail.
.ic v(xdut.d)={dstart} v(xdut.g9)={g9start} v(xdut.xa3.h)={hstart} v(xdut.x1p)={x1pstart} v(xdut.x1n)={x1nstart}
.ic v(outp)={vref} v(outn)={vref} v(inp)={vcmi} v(inn)={vcmi}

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

* 32 SAMPLES
save outp outn vref sigp sign hold sample
* 0.5 ns steps in CI; 0.2 ns moved the SFDR by up to 2.2 dB on the stand-in, as much as 0.1 ns against 0.2 ns does
tran 0.5n 3250n
wrdata fft.txt v(outp) v(outn) v(vref) v(sigp) v(sign) v(hold) v(sample)
.endc

.end
