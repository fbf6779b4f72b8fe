** ideal common-mode loops in place of scamp, for the cmprobe bench's tests
** Every element is ideal, because this is a bench input and never a cell. The header of each test run
** sets the parameters. Both loops are unilateral, so each loop gain is its gain times the divider of
** the switch resistance and the load, over its two poles.
**.subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST
*.iopin VDD
*.iopin VSS

* DC PATHS
* for the bench's outputs and the IBIAS pin, which the amplifier would give one
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
RIBIAS IBIAS VSS 10k

* FIRST LOOP
* D through an inverting gain and two poles onto CS2, and from there through S2 back to D
RLOADD D VSS {load}
EGAIN1 GAIN1 VSS D VSS {-loop1_gain}
RPOLE1A GAIN1 POLE1A 1k
CPOLE1A POLE1A VSS {1/(2*3.141592653589793*1k*loop1_first_pole)}
EBUFFER1 BUFFER1 VSS POLE1A VSS 1
RPOLE1B BUFFER1 POLE1B 1k
CPOLE1B POLE1B VSS {1/(2*3.141592653589793*1k*loop1_second_pole)}
EDRIVE1 CS2 VSS POLE1B VSS 1
XS2 PHI1 CS2 D VDD VSS switchpair_s2

* SECOND LOOP
* the same from G9 onto G9A and through S3, with the held net on a continuation line
RLOADG9 G9 VSS {load}
EGAIN2 GAIN2 VSS G9 VSS {-loop2_gain}
RPOLE2A GAIN2 POLE2A 1k
CPOLE2A POLE2A VSS {1/(2*3.141592653589793*1k*loop2_first_pole)}
EBUFFER2 BUFFER2 VSS POLE2A VSS 1
RPOLE2B BUFFER2 POLE2B 1k
CPOLE2B POLE2B VSS {1/(2*3.141592653589793*1k*loop2_second_pole)}
EDRIVE2 G9A VSS POLE2B VSS 1
XS3 PHI1 G9A
+ G9 VDD VSS switchpair_s3
**.ends

.subckt switchpair_s2 CLK SOURCE HELD VDD VSS
RON SOURCE HELD {switch}
.ends

.subckt switchpair_s3 CLK SOURCE HELD VDD VSS
RON SOURCE HELD {switch}
.ends

.end
