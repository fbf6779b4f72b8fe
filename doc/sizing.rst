Hand sizing of scamp
====================

The hand design of the amplifier is code (``sagprim.blocks.scamp``, with the loop and switch-charge mathematics in ``sagprim.analysis``) and runs at every locked corner and at the two crossings (ss at -40 C and ff at 85 C, both at minimum supply). The corners, their supplies and the limits of every row are read from the locked limits files, and the crossings are formed from them: each skewed process at the other temperature extreme and the lowest locked supply. Each device gets its width from a gm/Id target at tt, and keeps that width and its current at every other corner, where the tables give its new gate voltage, gm, gds, Vdsat and capacitances. Every hand figure below comes from ``make sizing`` on 2026-12-25, after the resize to layout fingers, which prints the same tables. The simulated figures name their own runs. The sizes tables that the schematics carry are ``sagprim/blocks/scamp/sizes/scamp_sky130.csv`` and ``scamp_sg13g2.csv``, written by ``python -m sagprim.blocks.scamp.sizing --write FOLDER``.

gm/Id tables
------------

``python -m sagprim.sizing.gmid`` sweeps nfet_01v8 and pfet_01v8 on SKY130 and sg13_lv_nmos and sg13_lv_pmos on SG13G2 in ngspice, one thread per run, and writes one CSV file per device, finger width and table point into the folder given by ``--out`` (``make sizing-tables`` gives ``sagprim/sizing/tables/``). The five points are tt at 27 C, ss at 85 C, ff at -40 C, ss at -40 C and ff at 85 C. tt_low shares the tt table, because the supply does not enter a device table. The SKY130 runs include the kit's combined continuous models, the same files that signoff's runs include.

Each table holds one finger of 1, 2, 4 or 8 um at four lengths (0.15 or 0.13, 0.5, 1 and 2 um), six drain voltages and two source-bulk voltages, swept in gate voltage (0.3 to 1.5 V in 25 mV steps on SKY130, 0.05 to 0.85 V in 20 mV steps on SG13G2). The 2 um table also holds a deep-triode sweep at the shortest length (10 mV across the channel) for the switches and nulling devices. The drain voltages are 0.15, 0.25, 0.4, 0.6, 0.9 and 1.2 V on SKY130 and 0.1, 0.2, 0.3, 0.45, 0.6 and 0.9 V on SG13G2. Current, gm, gds and the capacitances are per um of width. The twenty sweeps, one per device and point with every width in one deck, take about 4.5 s on 8 threads. The SKY130 sweep reaches 1.5 V because the wide pfet 2 um long needs more than 1.3 V of gate voltage at 10 uA in the bias block's VY diode at ss -40 C.

The tables held three drain voltages before (0.15, 0.4 and 0.9 V on SKY130, 0.1, 0.3 and 0.6 V on SG13G2). The lowest point then lay in triode for N3, N8 and N9, and the linear interpolation of gds across the knee doubled the hand design's input sensitivity of the held common mode. The held-level part of that error also needs P5's current up to VDD - VREF + swing/4, beyond the old grid.

A lookup outside a table raises an error, and so does a finger wider than 8 um. A device whose drain voltage lies below the lowest point takes its small-signal figures at the table's end, and ``make sizing`` lists these. The hand design extrapolates in one place only. ``drain_current`` in ``corners.py`` extends a device's current straight past the table's drain range along the slope of the two nearest points, and this happens only for P5 at the held extremes (see Hold-phase common mode).

Finger widths
~~~~~~~~~~~~~

Every device in saturation is drawn in fingers of at most 8 um, as the layout will draw it. The switches, the reset devices, the nulling devices and the inverters keep fingers of at most 2 um, because a wide finger in triode departs from the tables (``sizing:model:wide_finger``). A device is read from the table of its own finger width, linearly between the two swept widths around it. A finger under 1 um is read from the 1 um table (on SG13G2 the VBNC2 diode at 0.98 um and the integrator's tails at 0.96 um, on SKY130 none). Only the 2 um table holds the triode sweep.

The current per um at a given gate voltage moves with the finger. From 2 to 8 um it rises by 24 % for N1's SKY130 nfet and by 81 % for N6's SG13G2 nmos, while the SKY130 pfet near threshold conducts less in a wide finger. The table below compares one device per kit at the gate voltage of its design point (the tabulated value nearest it) with one finger of 2 um, one of 8 um and the device as sized, each simulated at tt by ``tests/test_sizing_devices.py``. The hand design reads the row "own finger". On SG13G2 the 2 um table would put N6's current 44 % low.

.. list-table::
   :header-rows: 1

   * - Device, fingers, gate and drain voltage
     - Table, uA per um: 2 um / 8 um / own finger
     - Simulated, uA per um: 2 um / 8 um / as sized
   * - SKY130 N1, 4 fingers of 4.82 um, 0.70 V, 0.4 V
     - 2.004 / 2.476 / 2.300
     - 2.004 / 2.476 / 2.346
   * - SG13G2 N6, 32 fingers of 7.84 um, 0.41 V, 0.3 V
     - 0.777 / 1.403 / 1.388
     - 0.777 / 1.403 / 1.389

The sizing code finds each device's width at its gm/Id from the table of its own finger, splits it into the fewest fingers of at most 8 um, and repeats until the finger settles. It takes half steps, because under 2 um the current per um moves quickly with the finger and whole steps swing between two counts. Matched devices get an even count per device at one width: the six pairs of the main stages (N1, N4, P1, P3, N6 and P5), the booster input pairs, A3's input pairs and loads, and the integrator's pairs and loads. Three mirrors are drawn at one finger with whole, even counts. These are N3 with its bias diode (7 to 1), P3 and P4 with theirs (4 to 1 each), and the integrator's loads with the diode's source (1 to 20). Every other replica keeps near its original's finger. An odd count on a matched device, or a finger over 8 um, raises an error that names the device and the count. The tests check every matched device of both kits, the mirrors' ratios, and that each split width lies within 1 % of the width its own table asks for (LVS compares widths within 1 %).

The integrator keeps fingers of at most 2 um, its source, loads and pairs alike. At the SKY130 ss -40 C crossing its pairs sit within tens of mV of triode under H, and a 2 um pfet finger needs less gate voltage than a wider one near threshold. A first split drew the loads in 2 fingers of 3.7 um and the source in 19 of 7.75 um. The loads then no longer matched the source's current density, H settled below the loads' diode, and the hold bench read +3.46 mV at tt_low against -2.92 mV before, with every reading there moved by about +5 mV. Drawn as a mirror of its loads in 40 fingers of 3.78 um, the source brought tt_low back to 1.57 mV, but at the ss -40 C crossing the ac bench read 7.7 mV of output common-mode error in phase 1 against 1.0 mV before the resize, with 28 mV across the integrator's input devices. Fingers of 2 um bring that to 3.3 mV and 46 mV (the design before the resize had 50 mV there). These were scratch runs of ``signoff sim`` on 2026-12-25.

The largest fingers are 7.97 um (SG13G2 N9) and 7.91 um (SKY130 P5). The amplifier holds 581 transistors on SKY130 and 748 on SG13G2 when each finger is counted, against 1,623 and 2,194 in the 2 um fingers before (review R31), and about 130 instances on the schematic.

The design
----------

Both kits use the same currents: 40 uA in each first-stage branch, 300 uA in each second-stage branch and 600 uA in N9. N3 carries seven eighths of the first-stage tail and N8 the rest. A3 runs two 20 uA tails with its input pairs at gm/Id 20, and its output diode, an N9 replica at 50 uA, sets 2 kOhm at G9A. The main devices are listed here. The sizes tables also hold the boosters, A3 with its output diode, its pair of N6 replicas, the diode's source and the integrator that sets it, the switches, the inverter T1 and the RST inverter, the bias block and the levels. A capacitor's row gives the sides of its square MIM plate as w and l and the model's capacitance of that plate in the column value.

.. list-table::
   :header-rows: 1

   * - Device
     - SKY130 W/L (um)
     - SG13G2 W/L (um)
     - Chosen for
   * - N1, N2
     - 19/0.5
     - 25/0.5
     - gm/Id 15 (SKY130) and 18 (SG13G2)
   * - N3
     - 26/1
     - 103/1
     - low Vdsat under the tail node
   * - N8
     - 93/2
     - 93/2
     - low Vgs8 at the cold corners, which sets CS2 and X1
   * - N4, N5
     - 20/0.5
     - 71/0.5
     - cascode gate inside A2's output range
   * - P1, P2
     - 74/0.5
     - 97/0.5
     - low Vdsat
   * - P3, P4
     - 121/1
     - 440/2
     - low Vdsat
   * - N6, N7
     - 102/0.5
     - 251/0.13
     - second pole; on SG13G2 the short length lifts X1 above N4's saturation limit except at ss_hot (see Headroom)
   * - P5, P6
     - 411/0.5
     - 425/0.5
     - the output's upper limit at minimum supply
   * - N9
     - 203/0.5
     - 183/0.5
     - Vgs9, which is S3's node voltage
   * - C1, C2
     - 600 fF, 17.17 um plate
     - 600 fF, 19.95 um plate
     - unity-gain frequency about 150 MHz at tt
   * - C3 to C6
     - 200 fF (C3, C4) and 400 fF (C5, C6), 9.85 and 13.99 um plates
     - 200 fF (C3, C4) and 400 fF (C5, C6), 11.49 and 16.28 um plates
     - the held loops' gain, the shares k1 of D and k2 of G9 (see Hold-phase common mode), against the loops' margins
   * - CA1 in each A1, CA2 in each A2
     - 200 fF and 50 fF
     - 250 fF and 200 fF
     - each booster loop's margin, at least 45 degrees by the loops bench (see Booster loops)
   * - S2, S3 main N10
     - 4/0.15, 8/0.15
     - 2/0.13, 6/0.13
     - seven time constants of D and G9 in a quarter phase at ss_hot, G9 with a 1 kOhm A3 (S3 now misses, see Switches)

On SKY130 the pfet needs very wide devices in weak inversion, so no PMOS there runs above gm/Id 14. A2's input pair is a short pfet (0.15 um), whose lower threshold keeps V(X) inside its input range. N6 and N7 sit in an isolated p-well with their bodies on CS2, which the headroom of X1 needs on SKY130. On SG13G2 their bodies stay on VSS. The zero-nulling device is a PMOS of 8/0.15 um in triode with its gate at VSS on SKY130, and a CMOS pair (6 and 12 um at 0.13 um) on SG13G2, where X1 sits near mid-supply.

A3's integrator
~~~~~~~~~~~~~~~

The output diode's current comes from a PMOS 2 um long, 155/2 um on SKY130 and 106/2 um on SG13G2 in 80 fingers (1.94 and 1.32 um), sized for 50 uA at gm/Id 12 at tt. Its gate H is the high-impedance output of the integrator, a second and slow DDA inside cmfb_a3. Two NMOS pairs of 8/2 um at 1.25 uA per device sense OUTP and OUTN against VREF. Their 2.5 uA tails are IBIAS diode replicas at L = 2 um, whose gates reach IBIAS through the new port VBI, and their loads are PMOS devices 2 um long at the source's current density (7.76/2 um on SKY130 and 5.28/2 um on SG13G2, in 4 fingers at the source's finger width). H therefore sits at the level of the loads' mirror diode when the fast DDA's error is zero. The fast DDA of 20 uA tails is unchanged and still sets the second loop's crossover. cmfb_a3 lost its VBP port and gained VBI. Schematic of scamp, section Second common-mode loop, gives the circuit.

The integrator replaces a P5 replica trimmed at tt (0.97 of its width on SKY130, 0.82 on SG13G2). A3 alone left a phase-1 error that moved with the corner. With the trim the SG13G2 ac bench read -4.2, +7.2, -7.7 and +1.1 mV at tt, ss_hot, ff_cold and tt_low, and without it -28 to -21 mV. With ideal sources in place of the replica's drain and the mirror's drain, a scratch run still read -16 to -23 mV on SG13G2, so the pairs' unequal drain voltages dominate. A fully two-stage A3, with its pairs' mirror on the source's gate, nulled the error (under 0.5 mV), but the second loop then had no margin (-28 to -60 degrees), even with 3 pF at H, because the output common mode already brings a pole near 300 kHz into that loop. The slow integrator in parallel with the fast path leaves the fast path's margin in place. These runs were made on the schematic of the design before the resize, on 2026-12-24, the trimmed figures by the ac bench of the ``signoff run`` before the change.

Three other integrators were run before the resize at the four locked corners and with 40 mismatch samples at tt, and dropped. Tails of 0.42/0.5 um from VBT3, and tails of 2/4 um from VBT3 with loads not matched to the source's density, both gave hundreds of mV in the clocked hold bench with mismatch, because H had no ``.ic`` and the operating point with clamped outputs put H near a rail. With H from ``.ic`` the longer tails held 37 of 40 samples on SKY130 and 38 of 40 on SG13G2. Input switches to VREF in the hold phase, which would keep the pairs out of saturation at the held extremes, fail on SKY130, where the NMOS switches do not conduct at VREF = 1.085 V. A first version steered half of the source and kept a fixed P5 replica for the other half (see Crossings).

Bias block
~~~~~~~~~~

The bias block mirrors the 10 uA IBIAS from a long NMOS reference diode into 8 NMOS branch sinks and, through a long PMOS diode, into 8 PMOS branch sources, all 2 um long at gm/Id 10, so it runs 17 branches of 10 uA. The branches feed a replica diode for every current source of the amplifier, a long diode for each booster cascode gate that leaves 0.2 V under the cascode, the VX diode and the VY follower. Schematic of scamp, section Bias block, gives the circuit.

VREF and VCMI
-------------

VREF is placed at the middle of the output range that the four locked corners share, and VCMI at the middle of the window between the tail limit (VCMI - Vgs1 >= Vdsat3 + 50 mV) and N1's saturation. V(X) and VSD3 are no longer fixed. V(X) is the gate voltage of the VX diode, and VSD3 is the source-gate voltage of the VY diode less that of the P1 replica whose gate it sets, so the sizing code computes both at each corner and the headroom rows use them. The table gives them at tt and, in brackets, over the four locked corners.

.. list-table::
   :header-rows: 1

   * - Level
     - SKY130
     - SG13G2
   * - VREF (window for the swing row)
     - 1.084 V (1.072 to 1.096 V)
     - 0.622 V (0.571 to 0.673 V)
   * - VCMI (window)
     - 1.049 V (0.949 to 1.149 V)
     - 0.552 V (0.543 to 0.560 V)
   * - V(X), A2's reference
     - 0.60 V (0.58 to 0.63 V)
     - 0.42 V (0.39 to 0.46 V)
   * - VSD3, A1's reference below VDD
     - 0.18 V (0.16 to 0.20 V)
     - 0.20 V (0.17 to 0.23 V)

The SKY130 VREF window is 24 mV wide. The swing row is met at the locked corners with 48 mV of margin in Vpp, as the review expected. The SG13G2 VCMI window is narrow. The tail bounds it at ss_hot, 9 mV below VCMI, and N1's saturation at ff_cold, 8 mV above it.

Rows of the specification
-------------------------

Each row as the hand design predicts it at its worst locked corner. The supply current is judged at tt only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130 (corner)
     - Margin
     - SG13G2 (corner)
     - Margin
   * - DC gain
     - >= 70 dB
     - 142.0 dB (ss_hot)
     - 72.0 dB
     - 110.8 dB (ss_hot)
     - 40.8 dB
   * - phase margin, gain of 2
     - >= 55 deg
     - 76.5 deg (tt_low)
     - 21.5 deg
     - 75.8 deg (ff_cold)
     - 20.8 deg
   * - phase margin, -6 dB code
     - >= 55 deg
     - 74.5 deg (tt_low)
     - 19.5 deg
     - 73.3 deg (ff_cold)
     - 18.3 deg
   * - swing
     - >= 1.6 / 1.0 Vpp
     - 1.648 Vpp (ff_cold)
     - 0.048 V
     - 1.203 Vpp (ss_hot)
     - 0.203 V
   * - settling
     - <= 40 ns
     - 13.0 ns (ss_hot)
     - 27.0 ns
     - 18.1 ns (ss_hot)
     - 21.9 ns
   * - CM error, worst held reading
     - <= 10 mV
     - 3.52 mV (ss_hot)
     - 6.48 mV
     - 5.18 mV (ss_hot)
     - 4.82 mV
   * - supply current
     - <= 3 / 2.5 mA
     - 1.073 mA (tt)
     - 1.927 mA
     - 1.145 mA (tt)
     - 1.355 mA

The gain is G1 G2 with G1 = gmN1 (roN1 A2 gmN4 roN4 || roP3 A1 gmP1 roP1) and G2 = gmN6 (roN6 || roP5). G2 is about 34 dB on SKY130 and 22 to 23 dB on SG13G2, where the short N6 has little intrinsic gain. The boosters give 44 to 63 dB. These gains come from small-signal resistances in the tables and take no account of the output's excursion, so the swing and hold benches will read less.

The swing figure is four times the smaller distance from VREF to the output limits (CS2 + Vdsat6 below, VDD - Vdsat5 above).

The hand figure of the CM error is the worst of nine held readings (three input common modes, three held levels), each the sum of the four parts of Hold-phase common mode, among them the change of the PMOS load current with the held output (Design review of the plan, R15). A3's offset and the mismatch of N10 and N11 are left to the hold bench and its 40 samples.

Compensation and settling
-------------------------

The loop gain comes from the two node equations of the half circuit (X1 and the output, with C1 and the nulling resistance between them, and the feedback network's capacitances), with beta = Co / (Ci + Co + Cin). The crossover and phase margin are read from it on a fine frequency grid, with the phase followed from DC. A first version used separate real poles and missed a complex pole pair near 200 MHz, which put the -6 dB code of SKY130 at 50.5 degrees instead of the 74 that it claimed. The nulling devices were then resized so that the zero falls near the second pole.

Settling is slewing plus linear settling. The slew rate is the smaller of 2 I1 / C1 and I6 over the output's load. The amplifier slews until the differential output is within the input pair's linear range (2 I1 / gm1 over beta) of its final value, and the rest is the closed loop's own step response, summed over its poles, down to 0.1 % of 1 V.

.. list-table::
   :header-rows: 1

   * - Figure, tt
     - SKY130
     - SG13G2
   * - gm1, gm6
     - 0.58 mS, 4.5 mS
     - 0.72 mS, 6.6 mS
   * - gm1 / C1
     - 154 MHz
     - 191 MHz
   * - second pole, gain of 2
     - 164 MHz
     - 186 MHz
   * - nulling resistance
     - 0.95 kOhm (0.79 to 1.04 over the locked corners)
     - 0.83 kOhm (0.59 to 1.79)
   * - phase margin, gain of 2 and -6 dB code
     - 77.3 and 75.4 deg
     - 79.8 and 78.0 deg
   * - settling (slewing + linear)
     - 12.3 ns
     - 12.8 ns

C3 and C4 load X1 and C5 and C6 the outputs. At 200 and 400 fF they put the second pole at tt at 164 MHz on SKY130 and 186 MHz on SG13G2, against 216 and 233 MHz with 50 fF. On the design before the resize the hand margins of the gain-of-2 loop lay 4 to 6 degrees below those before the change.

The window runs from beta times the amplifier's unity-gain frequency to the second pole. Without output capacitors both boosters sat inside it at every locked corner and crossing, but their loops around the cascodes had too little margin (see Booster loops). With the capacitors SKY130's A2 and both SG13G2 boosters fall under it at every locked corner and crossing, A2 at 60 to 86 MHz against 66 to 87 MHz at the window's low edge, and the SG13G2 boosters at 50 to 80 MHz against 74 to 111 MHz. SKY130's A1 lies inside it at 68 to 87 MHz at the locked corners and at ff 85 C, and falls under it only at ss -40 C. The doublet's time constant is then at most 3.2 ns, and the step bench settles in 19.9 ns at the most on the schematic (``signoff run`` of 2026-12-25), so the low edge does not bind the settling row there. The test that holds the boosters inside the window is a listed miss on both kits.

Booster loops
~~~~~~~~~~~~~

Each booster closes a loop through its cascode. The booster's output node carries its own drain capacitances and its output capacitor, and the cascode's gate, whose gate-source capacitance follows the source. The cascode's source is the sensed node, with the current source's drain, the cascode's own junction and the booster's input gate on it. Its drain is X1, loaded by X1's own capacitance and by C1 across the second stage to the loaded output, which at these frequencies looks like a conductance of about gm6 C1 / (C1 + CL). The folded cascode adds its folding-node pole, and half its signal crosses the mirror's pole. ``sagprim.analysis.loop.booster_loop`` solves the two cascode nodes for each frequency and reads the crossover and margin from 1 MHz up, because below a few MHz the outer loops hold X1, which this load leaves out. ``make sizing`` prints both per corner.

.. list-table:: Booster loops at tt, hand design (per side) against the loops bench (both sides, worse mode)
   :header-rows: 1

   * - Booster
     - Hand crossover, margin
     - Probe crossover, margin
   * - SKY130 A1
     - 111 MHz, 59.1 deg
     - 79 MHz, 61.4 deg
   * - SKY130 A2
     - 120 MHz, 71.9 deg
     - 74 MHz, 73.5 deg
   * - SG13G2 A1
     - 92 MHz, 45.2 deg
     - 87 MHz, 58.8 deg
   * - SG13G2 A2
     - 69 MHz, 69.1 deg
     - 60 MHz, 56.7 deg

``tests/test_sizing_boosters.py`` holds the hand crossover within a factor of 1.41 of the probe's at tt, so that a factor of 2 either way falls outside, and the margin within 20 degrees. SKY130's A2 misses by a factor of 1.63 and is a listed miss. The others agree within a factor of 1.40. The hand margins differ from the probe's by -14 to +12 degrees at tt, so the bench, not the hand design, decides the rows. The test also checks the loop mathematics against a one-pole and a two-pole loop of known crossover and margin. The probe figures are the recorded output of ``signoff sim signoff/scamp_KIT.toml loops --schematic`` of 2026-12-25, recorded again after the resize to layout fingers (``tests/cases/loops/``).

Headroom
--------

Every inequality of the plan's headroom table is printed with its margin at every corner, together with the saturation of N1, N4, P1 and P3 and the input and output ranges of both boosters. V(X) and VSD3 in these rows are the bias block's values at each corner. On SKY130 all margins are positive at the four locked corners. On SG13G2 ss_hot misses one row. There the diode raises V(X) to 0.46 V while X1 sits at 0.61 V, so N4 is 36 mV short of its saturation limit. This is a listed miss, a strict xfail in the sizing tests and a row in the pending list. The tightest margins at the locked corners are listed here.

.. list-table::
   :header-rows: 1

   * - Kit
     - Inequality
     - Least margin (corner)
   * - SKY130
     - VREF + swing/4 <= VDD - Vdsat5
     - 12 mV (ss_hot)
   * - SKY130
     - VREF - swing/4 >= Vgs8 + Vdsat6
     - 12 mV (ff_cold)
   * - SKY130
     - VSD3 >= Vdsat3 + 50 mV
     - 17 mV (ff_cold)
   * - SKY130
     - V(X) + Vgs4 <= highest output of A2
     - 10 mV (tt_low)
   * - SG13G2
     - V(X) + Vgs4 <= highest output of A2
     - 18 mV (ss_hot)
   * - SG13G2
     - V(X1) - V(X) >= Vdsat4 + 50 mV
     - -36 mV (ss_hot), misses
   * - SG13G2
     - V(X) - tail >= Vdsat1 + 50 mV
     - 8 mV (ff_cold)
   * - SG13G2
     - VCMI - Vgs1 >= Vdsat3 + 50 mV
     - 9 mV (ss_hot)

Vdsat is the model's own saturation voltage. PSP, the SG13G2 model, reports 0.11 to 0.14 V even in weak inversion, so the SG13G2 margins are conservative.

Switches
--------

The budget is seven time constants in a quarter of the 50 ns phase (12.5 ns). The reset across OUTP/OUTN sees half of each output's load, the reset across X1P/X1N half of X1's capacitance, and S2 and S3 the held node through the resistance of what drives it (CS2, or A3's 2 kOhm).

.. list-table::
   :header-rows: 1

   * - Switch
     - SKY130, worst locked corner
     - SG13G2, worst locked corner
   * - reset across X1, CMOS
     - 3.9 ns (ss_hot)
     - 6.4 ns (ss_hot)
   * - reset across the outputs, CMOS
     - 17.3 ns (ff_cold), misses
     - 13.0 ns (ss_hot), misses
   * - S2
     - 8.0 ns (ss_hot)
     - 6.2 ns (ss_hot)
   * - S3
     - 30.6 ns (ss_hot), misses
     - 28.0 ns (ss_hot), misses

The CMOS output reset of SKY130 misses at ff_cold (2.4 kOhm at 1.084 V, where both devices are near threshold at -40 C), as the plan expected, and with C5 and C6 on the outputs it now misses at tt as well (13.1 ns). The SG13G2 output reset now misses at ss_hot (1.57 kOhm, 13.0 ns). The switch table of the next build step decides both, probably as a bootstrapped switch.

S3 misses at every locked corner on both kits, with 22.4 to 30.6 ns on SKY130 and 23.7 to 28.0 ns on SG13G2, now that G9 carries 2 C5 = 800 fF. A3's output resistance of 2 kOhm is most of S3's 3.1 kOhm (SKY130) and 2.7 kOhm (SG13G2) at ss_hot, so a wider N10 gains little. A3 was given 2 kOhm for the accuracy and margin of the second common-mode loop (Schematic of scamp). G9 sits inside that loop, which settles faster than the open RC suggests. The hold bench holds cm_error within 3.4 mV at every locked corner (``signoff run`` of 2026-12-25), but G9's settling in phase 1 has not been read from it. The miss is listed.

Charge of S2 and S3
-------------------

The main device's channel charge and overlap are split by the slope model of Sheu and Hu (a 200 ps gate edge, the far side a source). A dummy of width Wd takes Wd L Cox (VDD - V - Vth) plus its two overlaps from the held node. The held node's voltage is restored by the loop in hold, so the charge ends on C3 and C4 (or C5 and C6) and moves X1's (or the output's) common mode by -q / 2C. A3's output time constant is 102 ps on SKY130 and 117 ps on SG13G2, under the 200 ps edge, so its side counts as a source.

.. list-table::
   :header-rows: 1

   * - Output CM shift from S3 (mV)
     - SKY130 (tt / ss_hot / ff_cold / tt_low)
     - SG13G2 (tt / ss_hot / ff_cold / tt_low)
   * - no dummy
     - 5.76 / 4.47 / 5.61 / 4.39
     - 6.65 / 5.68 / 6.74 / 5.80
   * - half-width dummy (the design)
     - -0.02 / 0.00 / -0.02 / 0.00
     - -0.07 / -0.01 / -0.10 / -0.02
   * - full-width dummy (the fault)
     - -5.80 / -4.47 / -5.65 / -4.39
     - -6.78 / -5.70 / -6.94 / -5.84

A transient of S3's main device on a 200 fF held capacitor, with a 1 kOhm source in place of A3 (``tests/test_sizing_devices.py``), left 27 % more charge than the hand model on SKY130 and 9 % less on SG13G2 in the run before the hold-phase change, which was not repeated for this note. The test still drives the switch through 1 kOhm, the output resistance of the earlier A3. With the half-width dummy it left -3.6 mV on SKY130 and -2.0 mV on SG13G2, where the hand model gave +0.5 and +1.4 mV. The residual is the difference of two charges of similar size, so the hand model cannot predict it. Moved onto C5 + C6 = 800 fF, the simulated residual is about 0.9 mV of output CM error on SKY130 and 0.5 mV on SG13G2, which leaves most of the 10 mV for the other parts of the held error. The hold bench on the schematic decides the cm_error row, and the miss of the hand model is listed in the pending list.

The widened-dummy fault, with full-width dummies in S2 and S3 carried through all four parts of the held error (see Hold-phase common mode), is predicted at 5.98 mV on SKY130 and 9.22 mV on SG13G2 at ff_cold, the least of the locked corners, so it stays 4.0 and 0.8 mV under 10 mV. N10's widths come from the switch budget above and C3 to C6 from the held loops' gain. Neither was chosen for the fault.

Hold-phase common mode
----------------------

In the hold phase D and G9 float on C3/C4 and C5/C6, so the tail, X1 and the outputs move until the currents balance with N8's and N9's gates moved only through these capacitive dividers. The shares that the capacitors hold are k1 = 2 C3 / (2 C3 + Cgg8) at D and k2 = 2 C5 / (2 C5 + Cgg9) at G9. The hand design (``hold_error`` in ``corners.py``) reads the held output common mode against VREF 47.5 ns into the hold phase, as the hold bench does, as the sum of four parts. The first is A3's phase-1 error, the current that A3's fast pairs and mirror push into the diode from their unequal drain voltages, divided by the source's gm and by the integrator's gain. The second is the charge of S2 and S3 with their half-width dummies, S2's part reaching the output through X1. The third is the held level, the sum of the P5 and P6 currents at VREF + swing/4 and VREF - swing/4 against twice their current at VREF, over the held second loop's conductance gm9 k2 + 2 gds5. The fourth is the input common mode. The tail follows the summing nodes as a follower with body effect, and X1 rises by Gx per volt of tail fall, counted as far as it gets in 47.5 ns along X1's time constant 2 C_X1 / (gm8 k1). The output then moves by Go per volt of X1, through N9's gds and N9's Cgd share of G9 over gm9 k2 + 2 gds5, times N6's follower gain on SG13G2, where N6's body is on VSS. Each part is divided by 1 + Go Gx beta, the positive feedback of the output common mode through Co onto the summing nodes, with beta = Co / (Ci + Co + Cin).

.. list-table:: SKY130, hold-phase output common mode against VREF by the hand design
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
     - tt_low
   * - A3 in phase 1 (mV)
     - 0.00
     - 0.02
     - 0.01
     - 0.03
   * - S2 and S3 charge (mV)
     - -0.02
     - 0.00
     - -0.02
     - 0.00
   * - held at the swing extremes (mV)
     - -0.76
     - -3.31
     - -0.63
     - -2.45
   * - per 10 mV of input common mode (mV)
     - -0.20
     - -0.23
     - -0.19
     - -0.20
   * - k1, k2
     - 0.30, 0.57
     - 0.31, 0.57
     - 0.29, 0.56
     - 0.30, 0.57
   * - Gx (X1 per V of tail), Go (output per V of X1)
     - 0.25, -0.081
     - 0.29, -0.081
     - 0.24, -0.082
     - 0.25, -0.081
   * - X1 time constant (ns)
     - 34
     - 39
     - 29
     - 35
   * - worst of nine, at +10 mV and the negative level (mV)
     - 0.98
     - 3.52
     - 0.82
     - 2.62

.. list-table:: SG13G2, hold-phase output common mode against VREF by the hand design
   :header-rows: 1

   * - Part
     - tt
     - ss_hot
     - ff_cold
     - tt_low
   * - A3 in phase 1 (mV)
     - -0.63
     - -0.45
     - -0.51
     - -0.42
   * - S2 and S3 charge (mV)
     - -0.05
     - 0.00
     - -0.09
     - -0.01
   * - held at the swing extremes (mV)
     - -1.05
     - -2.21
     - -1.02
     - -1.89
   * - per 10 mV of input common mode (mV)
     - -1.79
     - -2.52
     - -1.42
     - -1.78
   * - k1, k2
     - 0.38, 0.53
     - 0.38, 0.54
     - 0.37, 0.52
     - 0.38, 0.53
   * - Gx (X1 per V of tail), Go (output per V of X1)
     - 0.65, -0.261
     - 0.69, -0.336
     - 0.62, -0.222
     - 0.65, -0.260
   * - X1 time constant (ns)
     - 26
     - 31
     - 22
     - 26
   * - worst of nine, at +10 mV and the negative level (mV)
     - 3.51
     - 5.18
     - 3.04
     - 4.10

C3 to C6 were chosen for these shares. Larger capacitors would lower the input sensitivity further (``tests/test_sizing_hold.py`` checks that four times C3 to C6 at least halves it on SG13G2 at tt), but they load X1 and the outputs and cost the differential and first common-mode loops margin (see The schematic against the hand design).

``tests/test_sizing_hold.py`` compares the hand design with the recorded hold bench (``tests/cases/hold/``, the output of ``signoff sim signoff/scamp_KIT.toml hold --schematic --samples 0`` on 2026-12-25, after the resize) at the bench's worst reading and in the input sensitivity at tt. The bench reads each extreme right after a hold at zero (Schematic of scamp, Benches). Each comparison asks for the same sign and a factor of at most 1.41 either way, so that a factor of 2 falls outside.

.. list-table::
   :header-rows: 1

   * - Kit, figure
     - Hold bench
     - Hand
     - Hand / bench
   * - SKY130, worst reading (ss_hot, +10 mV, negative level)
     - -3.37 mV
     - -3.52 mV
     - 1.04, agrees
   * - SKY130, per 10 mV of input common mode at tt
     - -0.18 mV
     - -0.20 mV
     - 1.13, agrees
   * - SG13G2, worst reading (tt_low, +10 mV, negative level)
     - -2.24 mV
     - -4.10 mV
     - 1.83, listed miss
   * - SG13G2, per 10 mV of input common mode at tt
     - -0.90 mV
     - -1.79 mV
     - 1.98, listed miss

The two SG13G2 comparisons are strict xfails in the test and are listed in ``signoff/pending`` (``sizing:sg13g2:hold_model``), and with the figures above both still miss. The parts do not all agree either. On SG13G2 at tt the bench reads the held extremes 0.6 to 1.0 mV above its zero level, where the hand design puts them 1.05 mV below. On the design before the resize (schematic, 2026-12-24) the phase-1 output common mode at tt in the clocked hold bench was -2.7 mV on SG13G2, against -0.14 mV in the ac bench's operating point, and the hand design now gives -0.63 mV, because the integrator also integrates over the hold phases, which the hand design leaves out. On SKY130 the totals agree, but the bench reads the held extremes only 1.0 to 1.3 mV below its zero level at ss_hot, where the hand design puts 3.31 mV, and the bench's zero level there (-1.88 mV at VREF input common mode) has no counterpart among the hand parts (0.02 mV).

Supply current
--------------

At tt the hand design draws 1.073 mA on SKY130 and 1.145 mA on SG13G2: 80 uA in the first stage, 600 uA in the second, 128 and 200 uA in the four boosters, 95 uA in A3 (two 20 uA tails, the 50 uA diode of its 2 kOhm output and the integrator's two 2.5 uA tails) and 170 uA in the bias block, 17 branches of 10 uA with IBIAS's own.

Crossings
---------

The hand design evaluates both crossings, and these rows miss there. They are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Kit, crossing
     - Misses
   * - SKY130, ss -40 C at 1.62 V
     - P1 saturation by 50 mV, A2's output ceiling by 79 mV and its input range by 99 mV, output low by 23 mV, swing 1.51 Vpp, S3 does not conduct
   * - SG13G2, ss -40 C at 1.08 V
     - P1 saturation by 54 mV, the tail by 8 mV, output low by 9 mV, swing 0.96 Vpp
   * - SG13G2, ff 85 C at 1.08 V
     - N1 saturation by 113 mV, N4 saturation by 165 mV and the input pair's limit by 18 mV, because X1 falls to 0.40 V, and cm_error at 11.4 mV

At the SKY130 ss -40 C crossing S3's dummy alone leaves -4.1 mV, and the held error comes to 6.1 mV, so cm_error no longer misses there. At the SG13G2 ff 85 C crossing the hand design's held error reaches 11.4 mV and misses, with 7.4 mV per 10 mV of input common mode, because Go reaches -0.92 there, against -0.21 to -0.34 at the other corners.

Simulated crossings
~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the ac, hold and kick benches on the schematic at four crossings of each kit, outside CI, with this command per kit (``JOBS`` sets the number after ``-j``)::

    signoff sim signoff/crossings/scamp_KIT.toml ac hold kick --schematic --samples 0 \
        --corner ss_cold,ff_hot,ff_cold_slow_rc,ss_hot_fast_rc -j 2

ss_cold and ff_hot are the two crossings above. ff_cold_slow_rc is ff at -40 C and nominal supply with slow passives (resistors and capacitors high on SKY130, wcs on SG13G2), and ss_hot_fast_rc is ss at 85 C and minimum supply with fast passives (low, bcs). Each kit's output goes to ``build/crossings/KIT.txt``, and the command exits 1 while a row misses. The figures below are from ``make crossings`` on 2026-12-25 with ``JOBS=8`` on the resized design.

.. list-table:: SKY130 crossings, make crossings
   :header-rows: 1

   * - Crossing
     - DC gain (ac)
     - Phase-1 output CM (ac)
     - cm_error (hold)
     - cm_shift per 10 mV (hold)
     - Kick growth
     - Late ripple
   * - ss_cold
     - 132.5 dB
     - +3.31 mV
     - 3.72 mV
     - -0.11 mV
     - 6.6e-5
     - 0.1 nV
   * - ff_hot
     - 144.9 dB
     - +0.02 mV
     - 3.93 mV
     - -0.22 mV
     - 1.6e-6
     - 0.1 nV
   * - ff_cold_slow_rc
     - 146.5 dB
     - +0.06 mV
     - 0.62 mV
     - -0.13 mV
     - 4.5e-5
     - 0.1 nV
   * - ss_hot_fast_rc
     - 143.9 dB
     - +0.25 mV
     - 3.80 mV
     - -0.22 mV
     - 3.4e-6
     - 0.1 nV

.. list-table:: SG13G2 crossings, make crossings
   :header-rows: 1

   * - Crossing
     - DC gain (ac)
     - Phase-1 output CM (ac)
     - cm_error (hold)
     - cm_shift per 10 mV (hold)
     - Kick growth
     - Late ripple
   * - ss_cold
     - 113.9 dB
     - +0.62 mV
     - 1.09 mV
     - -0.52 mV
     - 5.7e-6
     - 0.22 nV
   * - ff_hot
     - 41.0 dB, misses
     - -15.2 mV
     - 22.4 mV, misses
     - -3.78 mV
     - 0.18
     - 35 uV
   * - ff_cold_slow_rc
     - 124.3 dB
     - -0.11 mV
     - 1.60 mV
     - -0.76 mV
     - 7.9e-6
     - 0.16 nV
   * - ss_hot_fast_rc
     - 110.3 dB
     - +0.29 mV
     - 2.35 mV
     - -1.12 mV
     - 3.2e-6
     - 0.23 nV

Every row is met on SKY130. At ss -40 C its phase-1 output common mode is +3.3 mV against +1.0 mV before the resize, because the integrator's input devices keep only about 46 mV across them there (see Finger widths). On SG13G2 the ff 85 C crossing misses the DC gain (41.0 dB, 86.2 dB before the resize) and the hold bench (22.4 mV, 18.8 mV before). The kick there reads a growth of 0.18 and 35 uV late, both met, against 0.034 and 4.1 uV before. At ss -40 C the SKY130 run prints yield_side 0, as the SG13G2 run did before. That row belongs to tt only, and ``--corner`` evaluates it at a corner where it has no meaning.

The SG13G2 ff 85 C crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic of the design before the resize (2026-12-24), at ff 85 C and 1.08 V, X1 = Vgs6 + Vgs8 falls to 0.42 V, which puts N1 and N4 out of saturation (113 and 165 mV short in the hand design). CS2 at 0.105 V puts N9 and its replica diode in triode at unequal drain voltages (0.105 and 0.086 V). A3's fast DDA then pushes more current into the diode than N9's share needs, the phase-1 output common mode falls to -9.6 mV, and the held loops pass 3.4 mV per 10 mV of input common mode. Raising Vgs8 far enough to lift X1 breaks the DC gain at ss_hot and ss_cold.

The resize to layout fingers lowered X1 there to 0.38 V and CS2 to 0.08 V, and the DC gain fell from 86.2 to 41.0 dB. At L = 0.13 um an SG13G2 nmos finger of 8 um conducts nearly twice the current per um of a 2 um finger at the same gate voltage, so N6 in fingers of 7.84 um needs less Vgs6 than the 2 um fingers did, most at the hot corner. With N6 and N8 back in fingers of 2 um (a scratch copy on 2026-12-25, levels of the committed decks), the ac bench read X1 at 0.42 V and 84.2 dB at this crossing, but 94.2 dB against 113.9 dB at ss -40 C, and the extracted amplifier would hold 265 more transistors. The resize keeps the wide fingers, and the crossing stays listed.

Each attempt below was read by the ac bench (phase-1 output common mode) and the hold bench at this crossing, on the schematic of the design before the resize on 2026-12-24, in a scratch copy whose benches still set the levels of the three-point tables (VCMI 0.569 V, VREF 0.635 V). The adopted design read -9.6 and 18.8 mV with the levels committed before the resize.

.. list-table:: Attempts at the SG13G2 ff 85 C crossing
   :header-rows: 1

   * - Design
     - Phase-1 output CM
     - cm_error (hold)
     - Outcome
   * - first version, half of the diode's source steered by the integrator and half a fixed P5 replica (X1 0.427 V, CS2 0.105 V)
     - -53.3 mV
     - 70.7 mV
     - replaced by attempt 2
   * - 1: N8 at gm/Id 14 instead of 26, for a higher Vgs8 (X1 0.576 V, CS2 0.228 V)
     - -65.5 mV
     - 71.4 mV
     - rejected, DC gain 58.1 dB at ss_hot and 36.5 dB at ss_cold
   * - 2: the integrator steers all of the source
     - -10.1 mV
     - 19.3 mV
     - adopted, the locked corners' cm_error fell to 1.9 to 2.5 mV on SG13G2 (with 0.9 of the source steered, -17.7 and 27.2 mV)
   * - 3: attempt 2 with a 10 uA sink from G9A on VBN3
     - -5.3 mV
     - 14.2 mV
     - not adopted, the phase-1 error at the locked corners rose to +0.3 to +1.0 mV, because the source then runs above its loads' density
   * - attempt 3 with a 20 uA sink
     - -3.3 mV
     - 11.1 mV
     - not adopted, +0.8 to +2.0 mV at the locked corners
   * - N8 at gm/Id 20, 0.9 of the source steered
     - -26.5 mV
     - 31.5 mV
     - not adopted, DC gain 54.4 dB at ss_cold
   * - A3's fast pairs at L = 1 um, 0.9 of the source steered
     - -40.1 mV
     - 54.1 mV
     - not adopted

The row stays listed in ``signoff/pending`` (``bench:crossings:sg13g2_ff_hot``) at 18.8 mV, the figure of the adopted design before the resize. The lowest reading of any attempt, 11.1 mV with the 20 uA sink, still misses and costs the locked corners up to 2 mV of phase-1 error.

Comparisons with simulation
---------------------------

Each kind of hand figure is compared once with ngspice, in ``tests/test_sizing_devices.py`` and ``tests/test_sizing_loop.py``, at tt. The figures are from the run of 2026-12-24 before the hold-phase change, with the three-point tables and that design's hand figures (82.5 degrees and 70.2 MHz on SKY130 in the macromodel rows, for example). These tests were not re-run for this note.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Asked
     - SKY130, simulated / hand
     - SG13G2, simulated / hand
   * - table point (N1 and P1, Id, gm, gds)
     - operating point of one finger and of the design's fingers
     - 3 %, 10 % on gds
     - 0.996 to 1.000
     - 1.000
   * - G2
     - AC gain of N6 loaded by P5
     - 20 %
     - 70.7 / 70.4
     - 16.9 / 16.9
   * - S3 charge, no dummy
     - transient on 200 fF behind 1 kOhm
     - 30 %
     - 1.27
     - 0.91
   * - S3 charge, full-width dummy
     - the same
     - within a factor of 2
     - 0.84
     - 0.55
   * - triode resistance
     - operating point with 10 mV across, 2 um fingers
     - 10 %
     - 1.01
     - 1.00
   * - crossover, phase margin (both feedback factors)
     - AC loop gain of a macromodel with the design's numbers
     - 5 %, 3 deg
     - 70.2 MHz, 82.5 deg, equal
     - 78.1 MHz, 83.3 deg, equal
   * - linear settling
     - transient of the same macromodel
     - 10 %
     - 13.4 / 13.6 ns
     - 12.5 / 12.6 ns

Five cases stay in as listed misses: three single fingers of 4 to 8 um against the 2 um table (0.73 to 1.32 times the resistance), and the half-width residual on each kit. The macromodel check compares the node equations with a circuit built from the same numbers, so it proves the arithmetic and the phase bookkeeping, not the transistor-level amplifier. The schematic's benches below make that comparison.

The schematic against the hand design
-------------------------------------

The schematics of ``xschem/`` carry the sizes tables (Schematic of scamp), and the small-signal and supply benches run on their netlists through signoff. The figures below come from ``signoff run signoff/scamp_sky130.toml`` and ``signoff run signoff/scamp_sg13g2.toml`` on 2026-12-25, after the resize to layout fingers, which simulate every bench on the schematic at the four locked corners. Each run's deck and printed figures are in ``build/signoff/scamp_KIT/spec/BENCH/CORNER/``, and ``signoff sim signoff/scamp_KIT.toml BENCH --schematic`` repeats one bench. The hand figures are those of ``make sizing``. Only the rows' figures of these runs were read for this note. The cells marked "not read" hold figures that the runs printed but that were not taken over from them, and the previous design's figures in those cells no longer apply. The single-ended PSRR is left out for the same reason.

.. list-table:: SKY130, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - Schematic
     - Hand
   * - DC gain (ac)
     - 146.1 / 142.2 / 149.3 / 143.7 dB
     - 153.3 / 142.0 / 156.5 / 146.4 dB
   * - open-loop unity gain (ac)
     - not read
     - 154 / 139 / 179 / 154 MHz (gm1 / C1)
   * - phase margin, gain of 2 (loopgain)
     - 70.2 / 72.6 / 66.0 / 69.0 deg
     - 77.3 / 76.9 / 76.9 / 76.5 deg
   * - crossover, gain of 2
     - not read
     - 70 / 63 / 82 / 70 MHz
   * - phase margin, -6 dB code
     - 59.7 deg at ff_cold, the least, on the design before the resize (2026-12-24), the other corners not read
     - 75.4 / 74.8 / 74.9 / 74.5 deg
   * - crossover, -6 dB code
     - not read
     - 93 / 83 / 107 / 92 MHz
   * - first CM loop, probe at D (cmprobe)
     - 63.1 / 63.8 / 60.0 / 61.5 deg
     - none
   * - second CM loop, probe at G9 (cmprobe)
     - 70.1 / 70.2 / 68.0 / 69.6 deg
     - none
   * - second CM loop, VREF step (cmloop)
     - 59.6 / 55.5 / 60.0 / 56.5 deg
     - none
   * - X1 common mode, CS2 (ac)
     - not read
     - 1.263, 0.554 / 1.228, 0.525 / 1.319, 0.592 / 1.263, 0.554 V
   * - output CM against VREF, phase 1 (ac)
     - not read
     - see Hold-phase common mode
   * - PSRR at 1 MHz, differential (psrr)
     - 102.7 / 100.6 / 104.8 / 102.2 dB
     - none
   * - input noise at 1 MHz (noise)
     - 24.1 / 25.3 / 22.9 / 24.1 nV/rtHz
     - none
   * - supply current at tt (supply)
     - 1.009 mA
     - 1.073 mA

.. list-table:: SG13G2, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - Schematic
     - Hand
   * - DC gain (ac)
     - 119.6 / 110.3 / 124.3 / 118.4 dB
     - 116.9 / 110.8 / 121.4 / 116.6 dB
   * - open-loop unity gain (ac)
     - not read
     - 191 / 164 / 229 / 191 MHz (gm1 / C1)
   * - phase margin, gain of 2 (loopgain)
     - 76.2 / 83.1 / 70.7 / 78.3 deg
     - 79.8 / 90.9 / 75.8 / 85.3 deg
   * - crossover, gain of 2
     - not read
     - 78 / 74 / 92 / 82 MHz
   * - phase margin, -6 dB code
     - 66.7 deg at ff_cold, the least, on the design before the resize (2026-12-24), the other corners not read
     - 78.0 / 90.1 / 73.3 / 84.2 deg
   * - crossover, -6 dB code
     - not read
     - 103 / 106 / 120 / 111 MHz
   * - first CM loop, probe at D (cmprobe)
     - 70.7 / 70.2 / 69.3 / 70.0 deg
     - none
   * - second CM loop, probe at G9 (cmprobe)
     - 81.1 / 74.6 / 82.4 / 79.5 deg
     - none
   * - second CM loop, VREF step (cmloop)
     - 66.1 / 61.7 / 68.0 / 65.4 deg
     - none
   * - X1 common mode, CS2 (ac)
     - not read
     - 0.600, 0.192 / 0.608, 0.183 / 0.604, 0.203 / 0.600, 0.192 V
   * - output CM against VREF, phase 1 (ac)
     - -0.14 mV at tt on the design before the resize (2026-12-24), the other corners not read
     - see Hold-phase common mode
   * - PSRR at 1 MHz, differential (psrr)
     - 107.2 / 104.4 / 109.9 / 106.8 dB
     - none
   * - input noise at 1 MHz (noise)
     - 11.5 / 13.8 / 9.2 / 11.6 nV/rtHz
     - none
   * - supply current at tt (supply)
     - 1.248 mA
     - 1.145 mA

Every binding row that these benches carry is met on the schematic at every locked corner: DC gain, phase margin and supply current, and our own rows of both common-mode margins at 45 degrees. They stay open in ``signoff/pending`` until the layout exists. On the design before the resize (2026-12-24) the -6 dB code, which the PGA needs, kept at least 59.7 degrees on SKY130 and 66.7 degrees on SG13G2, both at ff_cold. On that design C3 and C4 on X1 and C5 and C6 on the outputs lowered the least gain-of-2 margin from 71.0 to 64.4 degrees on SKY130 and from 74.2 to 70.7 degrees on SG13G2, both at ff_cold, and the first common-mode loop's from 64.2 to 58.0 and from 73.5 to 68.8 degrees. The second loop's least margin rose from 49.5 to 64.6 degrees on SKY130 and fell from 80.0 to 69.1 degrees on SG13G2, where ss_hot is now the least.

The DC gain in dB agrees within 5 %, but above 100 dB that is still up to 7.2 dB, a factor of 2.3 in gain (SKY130, ff_cold). Both figures depend on the output conductances of boosted cascodes. The row holds with more than 40 dB to spare either way. With three drain voltages in the tables the two agreed only within 16 %.

The phase margins read 4 to 11 degrees below the hand figures, most at SKY130 ff_cold. The hand loop holds two nodes, while the schematic adds the boosters' doublets, A3's load on the outputs and the nulling device's own capacitance. The supply bench now takes X1 from ``.ic`` as well. Before, it read the start-up over its two cycles (1.073 mA on SKY130 and 1.311 mA on SG13G2, against 0.998 and 1.232 mA in an operating point). In the run of 2026-12-25 it reads 1.009 mA on SKY130, 6 % under the hand figure, and 1.248 mA on SG13G2, 9 % over it, where the bias branches carry more than 10 uA, as the long reference devices leave them.

The common-mode margins come from a Tian probe that the cmprobe bench inserts at S2's (S3's) held node in a copy of the netlist, in the gain-of-2 hold network of the cmloop bench. Before the hold-phase change the SG13G2 first loop's phase, followed from DC, rose through +180 degrees before the crossover, because with D held fixed the rest of the circuit was unstable in this network, and its margin was read one turn down. The recorded cmprobe runs after the change and again after the resize on 2026-12-25 (``tests/cases/cmprobe/``, the output of ``signoff sim signoff/scamp_KIT.toml cmprobe --schematic``) print ``cm1_turns = 0`` at every locked corner on both kits. The plan's step methods, the peak decay after an IBIAS step and the overshoot after a VREF step, are printed as stretch rows beside the probes. The first loop rings too little for the peak decay on either kit (at most one peak above 0.2 % of the excursion), and the VREF step reads the second loop 8 to 15 degrees low on SKY130 and 13 to 15 degrees low on SG13G2. These are listed misses in the probe tests, and the rows read the probes.

The ac bench also reads the output common mode in phase 1, with both loops running. With A3's trimmed source it spread over nearly 15 mV across the corners on SG13G2 (-7.7 to +7.2 mV). With the integrator it read -0.14 mV at tt on SG13G2 on the design before the resize (2026-12-24). The hold bench decides the cm_error row.

Switched-capacitor benches on the schematic
-------------------------------------------

The step, swing, hold and fft benches (Schematic of scamp, Benches) clock or step the gain-of-2 stage with ideal bench switches around the schematic netlist. They take D, G9, X1 and A3's integrator output H from ``.ic`` values of an operating point in the sampling phase. The figures below come from the same two ``signoff run`` commands on 2026-12-25, which run the hold bench with 40 mismatch samples at tt as well. ``signoff sim signoff/scamp_KIT.toml hold --schematic --samples 0`` on the resized design gave the same hold figures. The hold readings are named by input common mode (low, mid and high for VREF - 10 mV, VREF and VREF + 10 mV) and by the sign of the held output. Each extreme is held right after a hold at zero. An extreme held right after the other extreme reads further from VREF on SKY130, and the hold bench does not read that order (Schematic of scamp, Hold-phase common mode).

.. list-table:: tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - settle_ns (step), at most 40
     - 16.5 / 19.9 / 14.1 / 17.0
     - 17.6 / 19.8 / 15.2 / 16.9
   * - vpp_diff (swing), at least 1.6 and 1.0
     - 2.128 / 1.908 / 2.040 / 1.922 V
     - 1.962 / 1.586 / 2.027 / 1.631 V
   * - cm_error_mv (hold), at most 10
     - 1.09 (high, zero) / 3.37 (high, neg) / 0.56 (high, zero) / 2.27 (high, neg)
     - 2.11 (high, zero) / 2.16 (high, zero) / 1.85 (high, zero) / 2.24 (high, neg)
   * - cm_shift_mv per 10 mV of input common mode (hold)
     - -0.18 / -0.14 / -0.19 / -0.16
     - -0.90 / -0.84 / -1.02 / -0.87
   * - cm_yield, 40 samples at tt, at least 0.95
     - 1.0
     - 1.0
   * - sfdr_db (fft), stretch, at least 70
     - 93.1 / 89.7 / 91.6 / 91.6
     - 94.5 / 92.1 / 91.7 / 92.3

These figures come from the decks before their 0.5 ns short forms (see Finger-split stand-in and the extracted budget). With the short forms, in ``.ci/run`` on the same day, the SFDR read at least 88.9 dB on SKY130 (ss_hot) and 90.4 dB on SG13G2 (tt), and settle_ns moved by at most 0.03 ns.

Both kits meet every row of these benches at every locked corner. All 40 samples hold within 10 mV on both kits, at most 5.05 mV on SKY130 and 4.35 mV on SG13G2, with each extreme read after a hold at zero, as at the corners. On the design before the resize the means were 1.65 and 1.83 mV. Before the hold-phase change the hold bench read 12.5 mV at worst on SKY130 (ss_hot) and 23.3 mV on SG13G2 (ff_cold), the output moved by 2.0 and 7.7 mV per 10 mV of input common mode at tt, and 39 and 3 of 40 samples held within 10 mV (Design review of the plan, R23, R24, R28 and R30). On SKY130 the held extremes still read 0.9 to 1.3 mV below zero level at ss_hot and tt_low (R15). The step settles in at most 19.9 ns (SKY130, ss_hot) and 19.8 ns (SG13G2, ss_hot), against 17.6 and 18.0 ns before the change, and the swing is at least 1.91 and 1.59 Vpp. Before the booster output capacitors SKY130 missed three rows at ff_cold, where the A1 booster loop oscillated (R21), and settled in 34.4 ns at tt on a slowly decaying ring (R22). Schematic of scamp, section Every loop, gives the loops' margins and the kicks.

The mismatch samples run at VREF + 10 mV input common mode, the worse side at tt on both kits, which our row yield_side confirms in every run. In this run VREF + 10 mV reads worse at every locked corner on both kits. A sample whose own offset lies against the tt run's error can read worse on the other side, so the yield figure assumes that such samples pass.

Compared with the hand design at the same corner, the settling reads 1.31 to 1.53 times the hand figure on SKY130 (14.1 to 19.9 ns against 10.8 to 13.0 ns) and 1.09 to 1.55 times on SG13G2 (15.2 to 19.8 ns against 9.8 to 18.1 ns). The hand figure leaves out the boosters' doublets, which now lie under the window at every corner except SKY130's A1, inside it at the locked corners (see Compensation and settling), and A3's load on the outputs. The swing reads 1.1 to 1.6 times the hand figure, which counts the output from VREF to the first device leaving saturation by its Vdsat, while the bench reads where the gain error reaches 0.1 %.

Widened dummy
~~~~~~~~~~~~~

The planted fault ``tests/faults/dummy_width.patch`` makes N11 of S2 and S3 as wide as N10 in the sizes generator, and its build regenerates the sizes tables, the schematics and the netlists. Run through the hold bench at every locked corner (``signoff sim signoff/scamp_KIT.toml hold --schematic --samples 0`` in a patched copy of the resized design, 2026-12-25), it gave these figures, against those of the same design without the fault.

.. list-table:: cm_error_mv, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Kit
     - With the fault
     - Largest reading against 10 mV
     - Without the fault
   * - SKY130
     - 6.77 / 7.44 / 7.07 / 6.86
     - 2.6 mV short at ss_hot
     - 1.09 / 3.37 / 0.56 / 2.27
   * - SG13G2
     - 5.82 / 4.83 / 6.64 / 5.66
     - 3.4 mV short at ff_cold
     - 2.11 / 2.16 / 1.85 / 2.24

The fault does not fail cm_error at any corner. C5 and C6 at 400 fF spread the full-width dummy's extra charge over eight times the capacitance of the earlier 50 fF, so signoff cannot catch it with this row. The hand design gives 6.0 mV (SKY130) and 9.2 mV (SG13G2) at its least corner, ff_cold on both, where the bench read 7.07 and 6.64 mV. Before the resize the same runs gave 6.69 to 7.78 mV on SKY130 and 5.22 to 6.65 mV on SG13G2. The fault stays a listed miss in ``signoff/pending`` (Design review of the plan, R7), and signoff skips the ``dummy_width`` entry while the cm_error row waits for the layout. Nothing in the design was changed for the fault.

Finger-split stand-in and the extracted budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts one transistor per finger, so the benches will run on far more devices than the schematic holds. Before the layout exists, ``python -m sagprim.blocks.scamp.standin`` (run by ``make`` into ``build/KIT/netlist/scamp_split.spice``) writes the schematic netlist with every transistor split into its fingers, one instance per finger at the finger's width, and no wire R or C. The shared diffusion is left to the model. The stand-in holds 581 transistors on SKY130 and 748 on SG13G2, and ``tests/test_standin.py`` counts them against the sizes table.

``make standin-times`` times every bench at tt on the schematic, on the stand-in and on the stand-in with ngspice's KLU solver. Each run is one ``signoff sim signoff/scamp_KIT.toml BENCH --schematic --corner tt --samples 0 -j 1`` with ``-D netlist=scamp_split`` for the stand-in, and ``signoff/standin/scamp_KIT_klu.toml`` adds ``options = "klu"``. The figure is the CPU time of signoff and every process it ran, so signoff's own start of about 1 s is in it. Each kit's runs went one at a time on a core of its own, the two kits side by side, as on CI's two cores. A mismatch sample of the hold bench is half the difference between a run with two samples and one without. The machine's speed moved by a factor of three during the day. The SKY130 stand-in ac bench took 4.1 s at 01:00, 13.5 s at 01:50 and 4.3 s at 02:04, so the table below is the run from 02:04 to 02:27 on 2026-12-25, when it read normal again. The long forms of the five shortened benches were timed right after, on the SKY130 core, from a copy of the project whose decks kept their earlier steps.

.. list-table:: CPU seconds at tt, schematic / stand-in / stand-in with KLU
   :header-rows: 1

   * - Bench
     - SKY130
     - SG13G2
   * - ac
     - 1.1 / 4.2 / 3.0
     - 2.0 / 10.5 / 9.6
   * - loopgain
     - 1.9 / 10.2 / 7.8
     - 3.7 / 19.6 / 20.2
   * - cmloop
     - 1.9 / 7.6 / 6.0
     - 3.8 / 35.7 / 37.4
   * - cmprobe
     - 2.2 / 10.0 / 8.1
     - 3.4 / 16.7 / 18.0
   * - loops
     - 3.4 / 16.8 / 12.2
     - 5.3 / 29.7 / 23.7
   * - psrr
     - 1.3 / 4.4 / 2.9
     - 2.1 / 11.3 / 9.6
   * - noise
     - 0.9 / 2.8 / not run
     - 1.2 / 4.9 / not run
   * - supply
     - 1.6 / 5.2 / 4.9 (long form 8.7)
     - 2.3 / 11.7 / 11.7 (long form 21.6)
   * - step
     - 1.7 / 5.0 / 5.3 (long form 11.0)
     - 3.0 / 15.4 / 11.6 (long form 34.0)
   * - swing
     - 5.0 / 20.9 / 18.8 (long form 35.4)
     - 9.3 / 62.7 / 51.9 (long form 88.0)
   * - hold, one corner (nine readings)
     - 3.7 / 13.2 / 14.0 (long form 38.3)
     - 7.2 / 37.1 / 32.4 (long form 79.4)
   * - hold, one mismatch sample
     - 1.6 / 6.1 / 6.2 (long form 9.4)
     - 2.4 / 12.2 / 15.5 (long form 44.2)
   * - kick
     - 10.1 / 50.6 / 47.8
     - 26.2 / 215.0 / 199.4
   * - fft
     - 4.8 / 27.5 / 28.1 (long form 47.8)
     - 11.7 / 69.1 / 68.7 (long form 136.0)

The stand-in costs 3 to 6 times the schematic on SKY130 and 4 to 9 times on SG13G2, against 14 to 27 times in 2 um fingers (review R31). KLU saves 6 % of the whole on SKY130 and 3 % on SG13G2, is slower on several SG13G2 benches, and runs no noise analysis in ngspice-45, so the benches keep the default solver.

**Short forms.** The hold, swing, FFT, step and supply decks take 0.5 ns steps in CI, where they took 0.1 ns (hold, step, supply) or 0.2 ns (swing, FFT). ngspice still stops at every clock edge, so only the time between edges is coarser. Each short form was compared once with its long form on the stand-in at tt (``tests/cases/standin``, checked by ``tests/test_short_forms.py``):

.. list-table:: stand-in at tt, long form / short form
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
     - Tolerance
   * - hold, largest change of the nine readings
     - 0.044 mV
     - 0.009 mV
     - 0.05 mV
   * - swing, vpp_diff
     - 2.1331 / 2.1338 V
     - 1.9084 / 1.9088 V
     - 0.2 %
   * - fft, sfdr_db
     - 90.69 / 90.35 dB
     - 92.75 / 90.59 dB
     - 3 dB
   * - step, settle_ns
     - 16.313 / 16.318 ns
     - 19.015 / 19.058 ns
     - 0.05 ns
   * - supply, idd_ma
     - 1.009 / 1.009 mA
     - 1.2486 / 1.2486 mA
     - 0.1 %

The SFDR near 90 dB sits at the simulator's floor. The 0.1 and 0.2 ns steps of the design before the resize differed by up to 2.4 dB, hence the wider tolerance, against a limit 20 dB away. The kick bench keeps 0.1 ns, because its script refuses a coarser step inside its windows.

**Estimate.** signoff runs every row at every locked corner, 40 mismatch samples at tt, and each spec fault's row again at every corner. Counting the faults that the plan adds with the layout (C1 at a quarter re-runs loopgain, A3's swap re-runs swing and hold, the widened dummy re-runs hold), a kit makes 4 runs of ac, cmloop, cmprobe, loops, psrr, noise, step, kick and fft, 8 of loopgain and swing, 12 of hold at one corner each, 40 hold samples and one supply run. With the times above:

.. list-table:: CPU minutes of simulation per kit
   :header-rows: 1

   * - Netlist
     - SKY130
     - SG13G2
     - Both, on two cores
   * - schematic, short forms
     - 4.6
     - 8.8
     - 6.7 min
   * - stand-in, long forms
     - 30.5
     - 93.0
     - 61.7 min
   * - stand-in, short forms
     - 19.5
     - 53.9
     - 36.7 min

CI also builds the project, runs pytest, the checks of the cells that exist and the faults, about 4 min in this landing (545 s of ``.ci/run`` on two cores less the two spec checks' 307 s). On the extracted netlists CI would therefore take about 66 min with the long forms and about 41 min with the short forms, against 60 min and the 48 min that leaves 25 % to spare. The amplifier's own DRC, LVS and extraction and the build of its layout faults are not in these figures, because the layout does not exist yet. The plan allows them 6 CPU minutes per kit, which would bring the estimate to about 47 min. Run by run, the plan's ceilings do not all hold on SG13G2. The hold bench takes 37.1 s against 15 s, a sample 12.2 s against 5 s, the kick 215 s and the swing and FFT 63 and 69 s against 40 s, and the small-signal benches 10 to 36 s against 5 s. Only their total fits, so the pending row ``budget:bench:extracted`` stays until the extracted runs are measured.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make sizing``
     - prints the hand design of both kits (part of ``make test``)
   * - ``make sizing-tables``
     - regenerates the gm/Id tables by ngspice, then the sizes tables and the schematics
   * - ``make schematics``
     - regenerates the schematics from the sizes tables
   * - ``make standin-times``
     - times every bench at tt on the schematic, the finger-split stand-in and the stand-in with KLU, each kit on one core (``CORES``), outside CI, into ``build/standin/KIT.txt``
   * - ``make crossings``
     - runs the ac, hold and kick benches on the schematic at the four crossings of both kits, outside CI, into ``build/crossings/KIT.txt`` (``JOBS`` sets the parallel runs, 2 by default), and exits 1 while a row misses
   * - ``python -m sagprim.blocks.scamp.sizing --kit sky130``
     - one kit
