scamp hold-phase output common mode of the gain-of-2 stage, SG13G2

* LEVELS
* Held outputs at the swing row's extremes (+-0.5 V differential) and at zero, each with the input
* common mode at vref - 10 mV, vref and vref + 10 mV
.param vcmi=0.552 vref=0.622 vin=0.25
* mismatch samples run at one input common mode, the side that reads worse at tt
.param yield_shift=10
.param common=0 prepare=0 dstart=0 g9start=0 hstart=0 x1pstart=0 x1nstart=0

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

* INPUT STAIRCASE
* The input moves 10 ns into each hold phase, while the sampling switches are open. The first hold
* phase, from .ic, is not read, and each later one holds what the cycle before it sampled.
vdiff diff 0 pwl(0 {vin} 110n {vin} 110.1n 0 210n 0 210.1n {-vin})
bsigp sigp 0 V = {vref + common*1m} + V(diff)/2
bsign sign 0 V = {vref + common*1m} - V(diff)/2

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

* READINGS
* one run of four cycles per input common mode, in mV from vref
save outp outn vref sigp sign hold sample
foreach shift -10 0 10
  alterparam common=$shift
  reset
  * 0.5 ns steps in CI; 0.1 ns moved no reading by more than 0.05 mV on the stand-in
  tran 0.5n 350n
  wrdata hold_{$shift}.txt v(outp) v(outn) v(vref) v(sigp) v(sign) v(hold) v(sample)
end
.endc

.end
