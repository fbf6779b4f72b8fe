** ideal booster loops in place of scamp, for the loops bench's tests
** Every element is ideal, because this is a bench input and never a cell. The header of each test run
** sets the parameters. Each booster is an inverting gain behind an output resistance into its gate net,
** and each gate net reaches the sense input of its own booster through two poles, joined there by the
** other side's gate net times the pair's cross gain. A pair's loop gain is thus the booster gain, times
** the divider of the output resistance and the load, times 1 - cross in differential mode and 1 + cross
** in common mode, over the two poles.
**.subckt scamp VDD VSS INP INN OUTP OUTN VREF IBIAS PHI1 RST
*.iopin VDD
*.iopin VSS

* DC PATHS
* for the bench's outputs and the IBIAS pin, which the amplifier would give one
ROUTP OUTP VSS 1meg
ROUTN OUTN VSS 1meg
RIBIAS IBIAS VSS 10k

* FIRST PAIR
RLOADGP1 GP1 VSS {load}
RLOADGP2 GP2 VSS {load}
XPATHGP1 GP1 GP2 YN VSS cascode_path cross={a1_cross} first={a1_first_pole} second={a1_second_pole}
XPATHGP2 GP2 GP1 YP VSS cascode_path cross={a1_cross} first={a1_first_pole} second={a1_second_pole}
XA1N YN VREF GP1 VDD VSS booster_a1
XA1P YP VREF GP2 VDD VSS booster_a1

* SECOND PAIR
* with the driven net of XA2P on a continuation line
RLOADGN4 GN4 VSS {load}
RLOADGN5 GN5 VSS {load}
XPATHGN4 GN4 GN5 XN VSS cascode_path cross={a2_cross} first={a2_first_pole} second={a2_second_pole}
XPATHGN5 GN5 GN4 XP VSS cascode_path cross={a2_cross} first={a2_first_pole} second={a2_second_pole}
XA2N XN VREF GN4 VDD VSS booster_a2
XA2P XP VREF
+ GN5 VDD VSS booster_a2
**.ends

.subckt booster_a1 SENSE REF OUT VDD VSS
EGAIN INNER VSS SENSE REF {-a1_gain}
ROUT INNER OUT {output}
.ends

.subckt booster_a2 SENSE REF OUT VDD VSS
EGAIN INNER VSS SENSE REF {-a2_gain}
ROUT INNER OUT {output}
.ends

* GATE TO SENSE
* the gate net plus cross times the other side's, through two poles of 1 kOhm each
.subckt cascode_path GATE OTHER SENSE VSS cross=0 first=1 second=1
ESUM SUM ADDED GATE VSS 1
EADDED ADDED VSS OTHER VSS {cross}
RFIRST SUM FIRST 1k
CFIRST FIRST VSS {1/(2*3.141592653589793*1k*first)}
EBUFFER BUFFER VSS FIRST VSS 1
RSECOND BUFFER SENSE 1k
CSECOND SENSE VSS {1/(2*3.141592653589793*1k*second)}
.ends

.end
