* scamp behavioural stand-in for bench development, both kits
* Every element is ideal, because this is a bench input and never a cell. Levels scale with V(VDD), so
* one file serves both kits. Inner nodes carry the names of the amplifier's top cell.

.subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST

* BIAS
* 10 uA into the pin gives 0.5 V, and every current below scales with it. The pin's pole is near 10 MHz.
RBIAS IBIAS VSS 50k
CBIAS IBIAS VSS 0.3p
BOTHER VDD VSS I = 150u*V(IBIAS,VSS)/0.5

* INPUT PAIR
* the series resistors give about 10 nV/rtHz at the differential input
RINP INP INPG 3k
RINN INN INNG 3k
CINP INPG VSS 0.2p
CINN INNG VSS 0.2p

* FIRST STAGE
* INP pulls X1N down, as N1 does
BP3 VDD X1P I = 40u*V(IBIAS,VSS)/0.5
BP4 VDD X1N I = 40u*V(IBIAS,VSS)/0.5
BN1 X1N VSS I = V(TAIL,VSS)/2*(1 + tanh(0.45m*V(INPG,INNG)/max(V(TAIL,VSS), 1u)))
BN2 X1P VSS I = V(TAIL,VSS)/2*(1 - tanh(0.45m*V(INPG,INNG)/max(V(TAIL,VSS), 1u)))
RX1PU VDD X1P 800k
RX1PD X1P VSS 800k
RX1NU VDD X1N 800k
RX1ND X1N VSS 800k
CX1P X1P VSS 0.1p
CX1N X1N VSS 0.1p

* supply coupling, unequal so that the differential supply gain is finite
CSUPP VDD X1P 20f
CSUPN VDD X1N 25f

* TAIL
* N3 is fixed and N8 grows exponentially with V(D), as in weak inversion. TAIL holds their sum, 1 V per A.
BTAIL TAIL VSS V = 70u*V(IBIAS,VSS)/0.5 + 10u*exp(min((V(D,VSS) - 0.3*V(VDD,VSS))/0.037, 10))

* FIRST CM LOOP
* CS2 follows the X1 common mode one Vgs6 down, and S2 copies it onto D while PHI1 is high.
* S2 has 10 kOhm when on, which leaves this loop near 48 degrees, so that it rings.
BCS2 VSS CS2 I = 2m*((V(X1P,VSS) + V(X1N,VSS))/2 - 0.42*V(VDD,VSS) - V(CS2,VSS))
CCS2 CS2 VSS 0.5p
BS2 D CS2 I = V(D,CS2)*(1p + 0.5/10k*(1 + tanh((V(PHI1,VSS) - V(VDD,VSS)/2)/0.05)))
C3 X1P D 50f
C4 X1N D 50f
CG8 D VSS 1.2p

* SECOND STAGE
* N9 carries 600 uA with 1 mS at G9 = 0.3 VDD. X1N pulls OUTP down, as N7 does.
BN9 N9 VSS V = 600u*exp(min((V(G9,VSS) - 0.3*V(VDD,VSS))/0.6, 10))
BN6 OUTN VSS I = V(N9,VSS)/2*(1 + tanh(1.5m*V(X1P,X1N)/max(V(N9,VSS), 1u)))
BN7 OUTP VSS I = V(N9,VSS)/2*(1 - tanh(1.5m*V(X1P,X1N)/max(V(N9,VSS), 1u)))
BP5 VDD OUTP I = 300u*V(IBIAS,VSS)/0.5
BP6 VDD OUTN I = 300u*V(IBIAS,VSS)/0.5
RLOAD OUTP OUTN 80k
ROUTP VDD OUTP 400k
ROUTN VDD OUTN 400k
COUTP OUTP VSS 0.1p
COUTN OUTN VSS 0.1p

* MILLER CAPACITORS
RZP X1P ZP 300
C1 ZP OUTN 0.6p
RZN X1N ZN 300
C2 ZN OUTP 0.6p

* SECOND CM LOOP
* A3 has a gain of 1, a 100 MHz pole and 1 kOhm out. S3 joins G9A to G9 while PHI1 is high.
* The pole leaves this loop near 54 degrees.
BA3 VSS A3 I = 1m*(0.3*V(VDD,VSS) + (V(OUTP,VSS) + V(OUTN,VSS))/2 - V(VREF,VSS) - V(A3,VSS))
CA3 A3 VSS 1.6p
EA3 A3OUT VSS A3 VSS 1
RA3 A3OUT G9A 1k
CG9A G9A VSS 20f
BS3 G9A G9 I = V(G9A,G9)*(1p + 0.5/1k*(1 + tanh((V(PHI1,VSS) - V(VDD,VSS)/2)/0.05)))
C5 OUTP G9 50f
C6 OUTN G9 50f
CG9 G9 VSS 0.5p

* RESET SWITCHES
BRSTX X1P X1N I = V(X1P,X1N)*(1p + 0.5/2k*(1 + tanh((V(RST,VSS) - V(VDD,VSS)/2)/0.05)))
BRSTO OUTP OUTN I = V(OUTP,OUTN)*(1p + 0.5/1k*(1 + tanh((V(RST,VSS) - V(VDD,VSS)/2)/0.05)))

.ends scamp
