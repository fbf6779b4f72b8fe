Hand sizing of scamp
====================

The hand design of the amplifier is code (``sagprim.blocks.scamp``, with the loop and switch-charge mathematics in ``sagprim.analysis``) and runs at every locked corner and at the two crossings (ss at -40 C and ff at 85 C, both at minimum supply). The corners, their supplies and the limits of every row are read from the locked limits files, and the crossings are formed from them: each skewed process at the other temperature extreme and the lowest locked supply. Each device gets its width from a gm/Id target at tt, and keeps that width and its current at every other corner, where the tables give its new gate voltage, gm, gds, Vdsat and capacitances. Every figure below comes from ``make sizing`` on 2026-12-24, which prints the same tables. The sizes tables that the schematics carry are ``sagprim/blocks/scamp/sizes/scamp_sky130.csv`` and ``scamp_sg13g2.csv``, written by ``python -m sagprim.blocks.scamp.sizing --write FOLDER``.

gm/Id tables
------------

``python -m sagprim.sizing.gmid`` sweeps nfet_01v8 and pfet_01v8 on SKY130 and sg13_lv_nmos and sg13_lv_pmos on SG13G2 in ngspice, one thread per run, and writes one CSV file per device and table point into the folder given by ``--out`` (``make sizing-tables`` gives ``sagprim/sizing/tables/``). The five points are tt at 27 C, ss at 85 C, ff at -40 C, ss at -40 C and ff at 85 C. tt_low shares the tt table, because the supply does not enter a device table. The SKY130 runs include the kit's combined continuous models, the same files that signoff's runs include.

Each table holds one 2 um finger at four lengths (0.15 or 0.13, 0.5, 1 and 2 um), three drain voltages and two source-bulk voltages, swept in gate voltage (25 mV steps on SKY130, 20 mV on SG13G2), and a deep-triode sweep at the shortest length (10 mV across the channel) for switches and nulling devices. Current, gm, gds and the capacitances are per um of width. A lookup outside a table raises an error. The hand design never extrapolates.

The design
----------

Both kits use the same currents: 40 uA in each first-stage branch, 300 uA in each second-stage branch and 600 uA in N9. N3 carries seven eighths of the first-stage tail and N8 the rest. A3 runs two 20 uA tails with its input pairs at gm/Id 20, and its output diode, an N9 replica at 50 uA, sets 2 kOhm at G9A. The main devices are listed here. The sizes tables also hold the boosters, A3 with its output diode, its pair of N6 replicas and its trimmed source, the switches, the inverter T1 and the RST inverter, the bias block and the levels. A capacitor's row gives the sides of its square MIM plate as w and l and the model's capacitance of that plate in the column value.

.. list-table::
   :header-rows: 1

   * - Device
     - SKY130 W/L (um)
     - SG13G2 W/L (um)
     - Chosen for
   * - N1, N2
     - 20/0.5
     - 26/0.5
     - gm/Id 15 (SKY130) and 18 (SG13G2)
   * - N3
     - 26/1
     - 106/1
     - low Vdsat under the tail node
   * - N8
     - 110/2
     - 96/2
     - low Vgs8 at the cold corners, which sets CS2 and X1
   * - N4, N5
     - 22/0.5
     - 74/0.5
     - cascode gate inside A2's output range
   * - P1, P2
     - 78/0.5
     - 92/0.5
     - low Vdsat
   * - P3, P4
     - 122/1
     - 434/2
     - low Vdsat
   * - N6, N7
     - 114/0.5
     - 292/0.13
     - second pole; on SG13G2 the short length lifts X1 above N4's saturation limit
   * - P5, P6
     - 444/0.5
     - 402/0.5
     - the output's upper limit at minimum supply
   * - N9
     - 226/0.5
     - 192/0.5
     - Vgs9, which is S3's node voltage
   * - C1, C2
     - 600 fF, 17.17 um plate
     - 600 fF, 19.95 um plate
     - unity-gain frequency about 150 MHz at tt
   * - C3 to C6
     - 50 fF, 4.85 um plate
     - 50 fF, 5.72 um plate
     - loading of X1 and the outputs, residual charge on 100 fF
   * - CA1 in each A1, CA2 in each A2
     - 200 fF and 50 fF
     - 250 fF and 200 fF
     - each booster loop's margin, at least 45 degrees by the loops bench (see Booster loops)
   * - S2, S3 main N10
     - 4/0.15, 8/0.15
     - 2/0.13, 6/0.13
     - seven time constants of D and G9 in a quarter phase at ss_hot, G9 with a 1 kOhm A3 (S3 now misses, see Switches)

On SKY130 the pfet needs very wide devices in weak inversion, so no PMOS there runs above gm/Id 14. A2's input pair is a short pfet (0.15 um), whose lower threshold keeps V(X) inside its input range. N6 and N7 sit in an isolated p-well with their bodies on CS2, which the headroom of X1 needs on SKY130. On SG13G2 their bodies stay on VSS. The zero-nulling device is a PMOS of 8/0.15 um in triode with its gate at VSS on SKY130, and a CMOS pair (6 and 12 um at 0.13 um) on SG13G2, where X1 sits near mid-supply.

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
     - 1.085 V (1.073 to 1.097 V)
     - 0.635 V (0.597 to 0.672 V)
   * - VCMI (window)
     - 1.059 V (0.961 to 1.158 V)
     - 0.569 V (0.562 to 0.576 V)
   * - V(X), A2's reference
     - 0.60 V (0.58 to 0.63 V)
     - 0.42 V (0.39 to 0.46 V)
   * - VSD3, A1's reference below VDD
     - 0.18 V (0.16 to 0.20 V)
     - 0.20 V (0.17 to 0.23 V)

The SKY130 VREF window is 24 mV wide. The swing row is met at the locked corners with 46 mV of margin in Vpp, as the review expected. The SG13G2 VCMI window is narrow. The tail bounds it at ss_hot and N1's saturation at ff_cold, each 7 mV from VCMI.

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
     - 122.3 dB (ss_hot)
     - 52.3 dB
     - 103.9 dB (ss_hot)
     - 33.9 dB
   * - phase margin, gain of 2
     - >= 55 deg
     - 81.7 deg (tt_low)
     - 26.7 deg
     - 79.6 deg (ff_cold)
     - 24.6 deg
   * - phase margin, -6 dB code
     - >= 55 deg
     - 80.8 deg (tt_low)
     - 25.8 deg
     - 78.0 deg (ff_cold)
     - 23.0 deg
   * - swing
     - >= 1.6 / 1.0 Vpp
     - 1.646 Vpp (ss_hot)
     - 0.046 V
     - 1.149 Vpp (ss_hot)
     - 0.149 V
   * - settling
     - <= 40 ns
     - 15.4 ns (ss_hot)
     - 24.6 ns
     - 16.4 ns (ss_hot)
     - 23.6 ns
   * - CM error, S3 residual only
     - <= 10 mV
     - 0.26 mV (ff_cold)
     - 9.7 mV
     - 1.18 mV (ff_cold)
     - 8.8 mV
   * - supply current
     - <= 3 / 2.5 mA
     - 1.07 mA (tt)
     - 1.93 mA
     - 1.14 mA (tt)
     - 1.36 mA

The gain is G1 G2 with G1 = gmN1 (roN1 A2 gmN4 roN4 || roP3 A1 gmP1 roP1) and G2 = gmN6 (roN6 || roP5). G2 is 34 dB on SKY130 and about 22 dB on SG13G2, where the short N6 has little intrinsic gain. The boosters give 36 to 55 dB. These gains come from small-signal resistances in the tables and take no account of the output's excursion, so the swing and hold benches will read less.

The swing figure is four times the smaller distance from VREF to the output limits (CS2 + Vdsat6 below, VDD - Vdsat5 above).

The hand figure of the CM error is only the residual charge of S3 with its half-width dummy. The change of the PMOS load current with the held output (review R15), A3's offset and the mismatch of N10 and N11 are left to the hold bench and its 40 samples.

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
     - 0.57 mS, 4.5 mS
     - 0.71 mS, 6.6 mS
   * - gm1 / C1
     - 150 MHz
     - 189 MHz
   * - nulling resistance
     - 0.93 kOhm (0.78 to 1.02 over the locked corners)
     - 0.80 kOhm (0.57 to 1.15)
   * - phase margin, gain of 2 and -6 dB code
     - 82.5 and 81.8 deg
     - 83.3 and 82.4 deg
   * - settling (slewing + linear)
     - 14.0 ns
     - 13.3 ns

The window runs from beta times the amplifier's unity-gain frequency to the second pole. Without output capacitors both boosters sat inside it at every locked corner and crossing, but their loops around the cascodes had too little margin (see Booster loops). With the capacitors A1 on SKY130 stays inside it (69 to 88 MHz against 65 to 85 MHz at the window's low edge) except at the ss -40 C crossing, while A2 on SKY130 (56 to 82 MHz) and both boosters on SG13G2 (48 to 84 MHz against 75 to 111 MHz) fall under it. The doublet's time constant is then at most 3.3 ns, and the step bench settles in 18.0 ns at the most on the schematic, so the low edge does not bind the settling row there. The test that holds the boosters inside the window is a listed miss on both kits.

Booster loops
~~~~~~~~~~~~~

Each booster closes a loop through its cascode. The booster's output node carries its own drain capacitances and its output capacitor, and the cascode's gate, whose gate-source capacitance follows the source. The cascode's source is the sensed node, with the current source's drain, the cascode's own junction and the booster's input gate on it. Its drain is X1, loaded by X1's own capacitance and by C1 across the second stage to the loaded output, which at these frequencies looks like a conductance of about gm6 C1 / (C1 + CL). The folded cascode adds its folding-node pole, and half its signal crosses the mirror's pole. ``sagprim.analysis.loop.booster_loop`` solves the two cascode nodes for each frequency and reads the crossover and margin from 1 MHz up, because below a few MHz the outer loops hold X1, which this load leaves out. ``make sizing`` prints both per corner.

.. list-table:: Booster loops at tt, hand design (per side) against the loops bench (both sides, worse mode)
   :header-rows: 1

   * - Booster
     - Hand crossover, margin
     - Probe crossover, margin
   * - SKY130 A1
     - 109 MHz, 56.6 deg
     - 84 MHz, 59.2 deg
   * - SKY130 A2
     - 113 MHz, 71.3 deg
     - 72 MHz, 74.5 deg
   * - SG13G2 A1
     - 87 MHz, 44.1 deg
     - 89 MHz, 60.3 deg
   * - SG13G2 A2
     - 67 MHz, 71.1 deg
     - 59 MHz, 59.2 deg

``tests/test_sizing_boosters.py`` holds the hand crossover within a factor of 1.41 of the probe's at tt, so that a factor of 2 either way falls outside, and the margin within 20 degrees. SKY130's A2 misses by a factor of 1.57 and is a listed miss. The hand margins differ from the probe's by -16 to +12 degrees at tt, so the bench, not the hand design, decides the rows. The test also checks the loop mathematics against a one-pole and a two-pole loop of known crossover and margin. The probe figures are the recorded output of ``signoff sim signoff/scamp_KIT.toml loops --schematic`` of 2026-12-24 (``tests/cases/loops/``).

Headroom
--------

Every inequality of the plan's headroom table is printed with its margin at every corner, together with the saturation of N1, N4, P1 and P3 and the input and output ranges of both boosters. V(X) and VSD3 in these rows are the bias block's values at each corner. On SKY130 all margins are positive at the four locked corners. On SG13G2 ss_hot misses two rows. There the diodes raise V(X) to 0.46 V and VSD3 to 0.23 V, so N4's gate sits 6 mV above A2's highest output and P1 is 4 mV short of its saturation limit. This is a listed miss, a strict xfail in the sizing tests and a row in the pending list. The tightest margins at the locked corners are listed here.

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
     - 13 mV (ff_cold)
   * - SKY130
     - V(X) + Vgs4 <= highest output of A2
     - 15 mV (tt_low)
   * - SG13G2
     - V(X) + Vgs4 <= highest output of A2
     - -6 mV (ss_hot), misses
   * - SG13G2
     - VDD - VSD3 - V(X1) >= Vdsat1 + 50 mV
     - -4 mV (ss_hot), misses
   * - SG13G2
     - V(X) - tail >= Vdsat1 + 50 mV
     - 7 mV (ff_cold)
   * - SG13G2
     - VCMI - Vgs1 >= Vdsat3 + 50 mV
     - 7 mV (ss_hot)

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
     - 3.1 ns (ss_hot)
     - 3.6 ns (ss_hot)
   * - reset across the outputs, CMOS
     - 14.3 ns (ff_cold), misses
     - 9.9 ns (ss_hot)
   * - S2
     - 7.2 ns (ss_hot)
     - 5.1 ns (ss_hot)
   * - S3
     - 17.4 ns (ss_hot), misses
     - 16.7 ns (ss_hot), misses

The CMOS output reset of SKY130 misses at ff_cold (2.4 kOhm at 1.085 V, where both devices are near threshold at -40 C), as the plan expected. The switch table of the next build step decides it, probably as a bootstrapped switch.

S3 misses at every locked corner on both kits, with 12.8 to 17.4 ns on SKY130 and 13.7 to 16.7 ns on SG13G2. A3's output resistance of 2 kOhm is most of S3's 3.2 kOhm (SKY130) and 2.8 kOhm (SG13G2) at ss_hot, so a wider N10 gains little. A3 was given 2 kOhm for the accuracy and margin of the second common-mode loop (Schematic of scamp). G9 sits inside that loop, which settles faster than the open RC suggests, so the hold bench decides whether phase 1 is long enough. The miss is listed.

Charge of S2 and S3
-------------------

The main device's channel charge and overlap are split by the slope model of Sheu and Hu (a 200 ps gate edge, the far side a source). A dummy of width Wd takes Wd L Cox (VDD - V - Vth) plus its two overlaps from the held node. The held node's voltage is restored by the loop in hold, so the charge ends on C3 and C4 (or C5 and C6) and moves X1's (or the output's) common mode by -q / 2C. A3's output time constant is 115 ps on SKY130 and 126 ps on SG13G2, under the 200 ps edge, so its side counts as a source.

.. list-table::
   :header-rows: 1

   * - Output CM shift from S3 (mV)
     - SKY130 (tt / ss_hot / ff_cold / tt_low)
     - SG13G2 (tt / ss_hot / ff_cold / tt_low)
   * - no dummy
     - 45.7 / 35.4 / 44.5 / 34.8
     - 52.5 / 44.9 / 53.1 / 45.9
   * - half-width dummy (the design)
     - -0.26 / -0.01 / -0.26 / -0.01
     - -0.72 / -0.07 / -1.18 / -0.19
   * - full-width dummy (the fault)
     - -46.2 / -35.4 / -45.0 / -34.8
     - -53.9 / -45.0 / -55.5 / -46.2

A transient of S3's main device on a 200 fF held capacitor, with a 1 kOhm source in place of A3 (``tests/test_sizing_devices.py``), leaves 27 % more charge than the hand model on SKY130 and 9 % less on SG13G2. The test still drives the switch through 1 kOhm, the output resistance of the earlier A3. With the half-width dummy it leaves -3.6 mV on SKY130 and -2.0 mV on SG13G2, where the hand model gives +0.5 and +1.4 mV. The residual is the difference of two charges of similar size, so the hand model cannot predict it. Moved onto C5 + C6 = 100 fF, the simulated residual is about 7 mV of output CM error on SKY130 and 4 mV on SG13G2, which leaves little of the 10 mV for A3's offset and the load current. The hold bench on the schematic decides the cm_error row, and the miss of the hand model is listed in the pending list.

The widened-dummy fault is predicted at 34.8 mV on SKY130 (tt_low) and 45.0 mV on SG13G2 (ss_hot), the least of the locked corners, so its margin over 10 mV is 24.8 mV and 35.0 mV. N10's widths come from the switch budget above and C5, C6 from the load and residual budget. Neither was chosen for the fault.

Supply current
--------------

At tt the hand design draws 1.07 mA on SKY130 and 1.14 mA on SG13G2: 80 uA in the first stage, 600 uA in the second, 128 and 200 uA in the four boosters, 90 uA in A3 (two 20 uA tails and the 50 uA diode of its 2 kOhm output) and 170 uA in the bias block, 17 branches of 10 uA with IBIAS's own.

Crossings
---------

Both crossings were evaluated and these miss. They are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Kit, crossing
     - Misses
   * - SKY130, ss -40 C at 1.62 V
     - X1 ceiling by 15 mV, P1 saturation by 66 mV, A2's output ceiling by 84 mV and its input range by 98 mV, output low by 27 mV, swing 1.49 Vpp, S3 does not conduct (cm_error 32 mV from the dummy alone)
   * - SG13G2, ss -40 C at 1.08 V
     - X1 ceiling by 31 mV, P1 saturation by 107 mV, A2's output ceiling by 13 mV, the tail by 10 mV, output low by 22 mV, swing 0.91 Vpp
   * - SG13G2, ff 85 C at 1.08 V
     - N1 saturation by 116 mV, N4 saturation by 127 mV and the input pair's limit by 19 mV, because X1 falls to 0.43 V

Comparisons with simulation
---------------------------

Each kind of hand figure is compared once with ngspice, in ``tests/test_sizing_devices.py`` and ``tests/test_sizing_loop.py``, at tt. The figures are from the run of 2026-12-24 that goes with this note.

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

The schematics of ``xschem/`` carry the sizes tables (Schematic of scamp), and the small-signal and supply benches run on their netlists through signoff. The figures below come from ``signoff run signoff/scamp_sky130.toml`` and ``signoff run signoff/scamp_sg13g2.toml`` on 2026-12-24, which simulate every bench on the schematic at the four locked corners. Each run's deck and printed figures are in ``build/signoff/scamp_KIT/spec/BENCH/CORNER/``, and ``signoff sim signoff/scamp_KIT.toml BENCH --schematic`` repeats one bench. The hand figures are those of ``make sizing``.

.. list-table:: SKY130, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - Schematic
     - Hand
   * - DC gain (ac)
     - 145.9 / 141.3 / 149.0 / 143.1 dB
     - 138.7 / 122.3 / 147.6 / 133.0 dB
   * - open-loop unity gain (ac)
     - 156 / 124 / 193 / 150 MHz
     - 150 / 133 / 175 / 150 MHz (gm1 / C1)
   * - phase margin, gain of 2 (loopgain)
     - 75.8 / 78.4 / 71.0 / 74.6 deg
     - 82.5 / 82.1 / 82.0 / 81.7 deg
   * - crossover, gain of 2
     - 73 / 57 / 93 / 71 MHz
     - 70 / 62 / 81 / 70 MHz
   * - phase margin, -6 dB code
     - 73.0 / 76.3 / 67.3 / 71.7 deg
     - 81.8 / 81.3 / 81.2 / 80.8 deg
   * - crossover, -6 dB code
     - 96 / 76 / 121 / 94 MHz
     - 93 / 82 / 108 / 92 MHz
   * - first CM loop, probe at D (cmprobe)
     - 68.7 / 69.9 / 64.2 / 66.6 deg
     - none
   * - second CM loop, probe at G9 (cmprobe)
     - 51.4 / 55.2 / 49.5 / 53.2 deg
     - none
   * - second CM loop, VREF step (cmloop)
     - 45.4 / 49.4 / 42.9 / 47.0 deg
     - none
   * - X1 common mode, CS2 (ac)
     - 1.257, 0.545 / 1.213, 0.513 / 1.321, 0.590 / 1.256, 0.546 V
     - 1.270, 0.555 / 1.236, 0.528 / 1.325, 0.592 / 1.270, 0.555 V
   * - output CM against VREF, phase 1 (ac)
     - -2.7 / -2.1 / -0.8 / -0.1 mV
     - none
   * - PSRR at 1 MHz, differential and single-ended (psrr)
     - 102.6, 75.6 / 100.4, 71.4 / 104.6, 77.1 / 102.0, 71.4 dB
     - none
   * - input noise at 1 MHz (noise)
     - 23.9 / 25.4 / 22.5 / 23.9 nV/rtHz
     - none
   * - supply current at tt (supply)
     - 1.073 mA
     - 1.068 mA

.. list-table:: SG13G2, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - Schematic
     - Hand
   * - DC gain (ac)
     - 119.6 / 107.6 / 124.2 / 118.0 dB
     - 112.4 / 103.9 / 119.7 / 110.2 dB
   * - open-loop unity gain (ac)
     - 149 / 118 / 192 / 147 MHz
     - 189 / 163 / 227 / 189 MHz (gm1 / C1)
   * - phase margin, gain of 2 (loopgain)
     - 78.9 / 82.2 / 74.2 / 78.9 deg
     - 83.3 / 87.6 / 79.6 / 84.8 deg
   * - crossover, gain of 2
     - 73 / 56 / 96 / 71 MHz
     - 78 / 69 / 93 / 78 MHz
   * - phase margin, -6 dB code
     - 76.9 / 81.0 / 71.1 / 76.9 deg
     - 82.4 / 87.7 / 78.0 / 84.3 deg
   * - crossover, -6 dB code
     - 94 / 74 / 124 / 93 MHz
     - 103 / 92 / 122 / 104 MHz
   * - first CM loop, probe at D (cmprobe)
     - 75.4 / 74.1 / 73.5 / 73.7 deg, read one turn down
     - none
   * - second CM loop, probe at G9 (cmprobe)
     - 84.5 / 86.9 / 80.0 / 84.9 deg
     - none
   * - second CM loop, VREF step (cmloop)
     - 66.0 / 67.1 / 63.2 / 66.3 deg
     - none
   * - X1 common mode, CS2 (ac)
     - 0.674, 0.229 / 0.693, 0.232 / 0.667, 0.232 / 0.671, 0.229 V
     - 0.644, 0.213 / 0.660, 0.210 / 0.642, 0.221 / 0.644, 0.213 V
   * - output CM against VREF, phase 1 (ac)
     - -4.2 / +7.2 / -7.7 / +1.0 mV
     - none
   * - PSRR at 1 MHz, differential and single-ended (psrr)
     - 107.2, 65.2 / 104.4, 60.7 / 109.9, 69.9 / 106.8, 64.4 dB
     - none
   * - input noise at 1 MHz (noise)
     - 11.5 / 13.8 / 9.1 / 11.5 nV/rtHz
     - none
   * - supply current at tt (supply)
     - 1.311 mA
     - 1.140 mA

Every binding row that these benches carry is met on the schematic at every locked corner: DC gain, phase margin and supply current, and our own rows of both common-mode margins at 45 degrees. They stay open in ``signoff/pending`` until the layout exists. The -6 dB code, which the PGA needs, keeps at least 67 degrees. These runs carry the booster output capacitors, which moved the gain-of-2 margins by at most 0.2 degrees and the -6 dB code's by up to 1.7 degrees, and lowered the ac bench's unity gain by 3 to 8 %.

These differences exceed 20 % and have a reason.

- The DC gain in dB agrees within 16 %, but above 100 dB that is a factor of 10 or more in gain. Both figures depend on the output conductances of boosted cascodes, which the tables give at three drain voltages only. The row holds with more than 37 dB to spare either way.
- The open-loop unity gain of SG13G2 at ss_hot reads 28 % below gm1 / C1. The second pole lies close above it there, and the ac bench reads the 0 dB point of the whole two-pole response, while the hand figure ignores the second pole. The crossover of the gain-of-2 loop, which the hand design computes with both poles, is 19 % low at that corner.

The phase margins read 4 to 15 degrees below the hand figures, most at ff_cold. The hand loop holds two nodes, while the schematic adds the boosters' doublets, A3's and the CM loops' load on the outputs, and the nulling device's own capacitance. The supply current of SG13G2 is 15 % above the hand figure, because its bias branches carry 5 to 15 % more than 10 uA (N9 668 uA at tt against 600 uA), as the long reference devices leave them.

The common-mode margins come from a Tian probe that the cmprobe bench inserts at S2's (S3's) held node in a copy of the netlist, in the gain-of-2 hold network of the cmloop bench. On SG13G2 the first loop's phase, followed from DC, rises through +180 degrees before the crossover. With D held fixed, the rest of the circuit is unstable in this network, which adds a pair of right-half-plane poles to T. A scratch transient at tt with D held by a source at its operating level showed it, with X1's common mode drifting from 0.674 to 0.603 V in 100 us. The closed loop is stable, as every transient of the cmloop bench shows, and the margin is read one turn down at the crossover (the bench prints ``cm1_turns = 1``). A scratch run of the probe with the inputs held at VCMI instead of the hold network read 75.5 degrees at 23.1 MHz with no turn. Neither scratch run is kept as a bench. The plan's step methods, the peak decay after an IBIAS step and the overshoot after a VREF step, are printed as stretch rows beside the probes. The first loop rings too little for the peak decay on either kit (at most one peak above 0.2 % of the excursion), and the VREF step reads the second loop 6 degrees low on SKY130 and 18 degrees low on SG13G2. These are listed misses in the probe tests, and the rows read the probes.

The ac bench also reads the output common mode in phase 1, with both loops running. On SG13G2 it spreads over 15 mV across the corners, around a trimmed centre (Schematic of scamp), before any charge from S3 adds to it in hold. The hold bench decides the cm_error row.

Switched-capacitor benches on the schematic
-------------------------------------------

The step, swing, hold and fft benches (Schematic of scamp, Benches) clock or step the gain-of-2 stage with ideal bench switches around the schematic netlist. The figures below come from the same two ``signoff run`` commands on 2026-12-24, which run the hold bench with 40 mismatch samples at tt as well, and from ``signoff sim signoff/scamp_KIT.toml BENCH --schematic`` before them, which gave the same figures. The hold readings are named by input common mode (low, mid and high for VREF - 10 mV, VREF and VREF + 10 mV) and by the sign of the held output.

.. list-table:: tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - settle_ns (step), at most 40
     - 12.5 / 17.6 / 13.8 / 12.4
     - 17.6 / 17.6 / 15.5 / 18.0
   * - vpp_diff (swing), at least 1.6 and 1.0
     - 2.469 / 1.921 / 2.505 / 1.921 V
     - 2.001 / 1.450 / 2.044 / 1.490 V
   * - cm_error_mv (hold), at most 10
     - 4.8 (high, zero) / 12.5 (high, neg) / 4.6 (low, neg) / 8.6 (high, neg)
     - 15.4 (high, zero) / 13.5 (low, zero) / 23.3 (high, zero) / 8.7 (high, neg)
   * - cm_shift_mv per 10 mV of input common mode (hold)
     - -2.0 / -1.4 / -2.5 / -1.7
     - -7.7 / -6.0 / -9.9 / -7.2
   * - cm_yield, 40 samples at tt, at least 0.95
     - 0.975
     - 0.075
   * - sfdr_db (fft), stretch, at least 70
     - 93.6 / 89.0 / 91.6 / 90.3
     - 93.0 / 90.9 / 93.7 / 91.6

Both kits meet settling, swing and SFDR at every locked corner. SG13G2's hold-phase common mode misses at three corners, because the held loops pass 0.6 to 1.0 of the input common mode's offset from VREF to the output, and the yield misses with it (3 of 40 samples). These are the cases R23, R24, R28 and R30 of the design review of the built schematic. SKY130's hold misses at ss_hot, where both swing extremes read 8 mV below zero output (R15), and its yield of 0.975 is met with one sample to spare. Before the booster output capacitors SKY130 missed three rows at ff_cold, where the A1 booster loop oscillated (R21), and settled in 34.4 ns at tt on a slowly decaying ring (R22). Schematic of scamp, section Every loop, gives the loops' margins and the kicks.

The mismatch samples run at VREF + 10 mV input common mode, the worse side at tt on both kits, which our row yield_side confirms in every run. ff_cold on SKY130 and ss_hot on SG13G2 read worse at VREF - 10 mV. A sample whose own offset lies against the tt run's error can read worse on the other side, so the yield figure assumes that such samples pass.

Compared with the hand design at the same corner, the settling reads 0.89 to 1.14 times the hand figure on SKY130 (12.4 to 17.6 ns against 12.2 to 15.4 ns) and 1.07 to 1.46 times on SG13G2 (15.5 to 18.0 ns against 10.6 to 16.4 ns). The hand figure leaves out the boosters' doublets and the CM loops' load on the outputs. The swing reads 1.1 to 1.7 times the hand figure, which counts the output from VREF to the first device leaving saturation by its Vdsat, while the bench reads where the gain error reaches 0.1 %.

Widened dummy
~~~~~~~~~~~~~

The planted fault ``tests/faults/dummy_width.patch`` makes N11 of S2 and S3 as wide as N10 in the sizes generator, and its build regenerates the sizes tables, the schematics and the netlists. Run through the hold bench at every locked corner (``signoff sim signoff/scamp_KIT.toml hold --schematic --samples 0`` in a patched copy, 2026-12-24), it gives these figures, against those of the design above.

.. list-table:: cm_error_mv, tt / ss_hot / ff_cold / tt_low
   :header-rows: 1

   * - Kit
     - With the fault
     - Margin over 10 mV, least
     - Without the fault
   * - SKY130
     - 38.8 / 33.6 / 41.4 / 32.7
     - 22.7 mV at tt_low
     - 4.8 / 12.5 / 4.6 / 8.6
   * - SG13G2
     - 36.7 / 14.7 / 49.1 / 26.4
     - 4.7 mV at ss_hot
     - 15.4 / 13.5 / 23.3 / 8.7

The hand design predicted 34.8 mV (SKY130, tt_low) and 45.0 mV (SG13G2, ss_hot) for the least. SKY130 agrees within 7 %. At SG13G2 ss_hot the fault moves every reading down by about 14.6 mV, a third of the hand figure, and the design without it already reads up to +13.5 mV there, so the worst magnitude goes only from 13.5 to 14.7 mV. The fault fails cm_error at every corner, but the row already fails without it on both kits, so signoff cannot count it as caught. The ``dummy_width`` entry of both configurations runs it on every ``signoff run`` and is listed in ``signoff/pending`` until the row passes without it. Nothing in the design was changed for the fault. The figures are those of a second run in a patched copy on 2026-12-24, after the booster output capacitors were added, and moved by at most 0.1 mV from the first.

Run times
~~~~~~~~~

Each run was timed alone on one pinned core, at tt and ss_hot, by ``signoff sim signoff/scamp_KIT.toml BENCH --schematic --corner CORNER --samples 0`` on 2026-12-24. The times include signoff's own start of about 1 s. The mismatch sample of the hold bench is the difference between a run with two samples and one without, halved. The ceilings are the plan's, set for the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - SKY130 (s)
     - SG13G2 (s)
     - Ceiling (s)
   * - step
     - 3.5 to 4.9
     - 5.8 to 7.0
     - 15
   * - swing
     - 9.8
     - 31.7
     - 40
   * - hold, one corner (nine readings)
     - 10.6 to 11.0
     - 16.9 to 17.5
     - 15
   * - hold, one mismatch sample (three readings)
     - 4.4
     - 7.3
     - 5
   * - fft
     - 14.3 to 15.7
     - 27.9 to 28.4
     - 40
   * - kick (two 600 ns and one 1.2 us transient)
     - 16.1 to 17.2
     - 33.1 to 35.6
     - 40
   * - loops (eight AC sweeps, tt only)
     - 3.9
     - 8.1
     - 5

The SG13G2 hold and loops benches are already over their ceilings on the schematic, and the SG13G2 swing and kick are near their own, so all four must be shortened before they run on the extracted netlist. This is listed in ``signoff/pending``. The swing and fft benches take a 0.2 ns time step. Against 0.1 ns it moved the swing by at most 0.8 % (SKY130 tt) and the SFDR by 0.2 to 2.4 dB, and neither changed a verdict. The hold bench gave the same nine readings to the printed digit with either step at SG13G2 tt and was no faster, so it keeps 0.1 ns. The first reading of each hold transient, which follows the start, differs by 0.3 mV from the same level read a cycle later (SG13G2 tt, a scratch run with one more cycle), and later readings by 0.02 mV.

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
   * - ``python -m sagprim.blocks.scamp.sizing --kit sky130``
     - one kit
