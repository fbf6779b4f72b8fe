Hand sizing of scamp
====================

The hand design of the amplifier is code (``sagprim.sizing``) and runs at every locked corner and at the two crossings (ss at -40 C and ff at 85 C, both at minimum supply). Each device gets its width from a gm/Id target at tt, and keeps that width and its current at every other corner, where the tables give its new gate voltage, gm, gds, Vdsat and capacitances. Every figure below comes from ``make sizing`` on 2026-12-24, which prints the same tables. The sizes tables that the schematics will carry are ``sagprim/sizing/sizes/scamp_sky130.csv`` and ``scamp_sg13g2.csv``, written by ``python -m sagprim.sizing.scamp --write``.

gm/Id tables
------------

``python -m sagprim.sizing.gmid`` sweeps nfet_01v8 and pfet_01v8 on SKY130 and sg13_lv_nmos and sg13_lv_pmos on SG13G2 in ngspice, one thread per run, and writes one CSV file per device and table point into ``sagprim/sizing/tables/``. The five points are tt at 27 C, ss at 85 C, ff at -40 C, ss at -40 C and ff at 85 C. tt_low shares the tt table, because the supply does not enter a device table. The SKY130 runs include the kit's combined continuous models, the same files that signoff's runs include.

Each table holds one 2 um finger at four lengths (0.15 or 0.13, 0.5, 1 and 2 um), three drain voltages and two source-bulk voltages, swept in gate voltage (25 mV steps on SKY130, 20 mV on SG13G2), and a deep-triode sweep at the shortest length (10 mV across the channel) for switches and nulling devices. Current, gm, gds and the capacitances are per um of width. A lookup outside a table raises an error. The hand design never extrapolates.

The design
----------

Both kits use the same currents: 40 uA in each first-stage branch, 300 uA in each second-stage branch and 600 uA in N9. N3 carries seven eighths of the first-stage tail and N8 the rest. The main devices are listed here. The sizes tables also hold the boosters, A3, the switches and the levels.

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
     - 600 fF
     - 600 fF
     - unity-gain frequency about 150 MHz at tt
   * - C3 to C6
     - 50 fF
     - 50 fF
     - loading of X1 and the outputs, residual charge on 100 fF
   * - S2, S3 main N10
     - 4/0.15, 8/0.15
     - 2/0.13, 6/0.13
     - seven time constants of D and G9 in a quarter phase at ss_hot

On SKY130 the pfet needs very wide devices in weak inversion, so no PMOS there runs above gm/Id 14. A2's input pair is a short pfet (0.15 um), whose lower threshold keeps V(X) inside its input range. N6 and N7 sit in an isolated p-well with their bodies on CS2, which the headroom of X1 needs on SKY130. On SG13G2 their bodies stay on VSS. The zero-nulling device is a PMOS of 8/0.15 um in triode with its gate at VSS on SKY130, and a CMOS pair (6 and 12 um at 0.13 um) on SG13G2, where X1 sits near mid-supply.

VREF and VCMI
-------------

VREF is placed at the middle of the output range that the four locked corners share, and VCMI at the middle of the window between the tail limit (VCMI - Vgs1 >= Vdsat3 + 50 mV) and N1's saturation.

.. list-table::
   :header-rows: 1

   * - Level
     - SKY130
     - SG13G2
   * - VREF (window for the swing row)
     - 1.085 V (1.073 to 1.097 V)
     - 0.634 V (0.596 to 0.672 V)
   * - VCMI (window)
     - 1.015 V (0.957 to 1.073 V)
     - 0.589 V (0.567 to 0.611 V)
   * - V(X), A2's reference
     - 0.50 V
     - 0.44 V
   * - VSD3, A1's reference below VDD
     - 0.18 V
     - 0.20 V

The SKY130 VREF window is 24 mV wide. The swing row is met at the locked corners with 46 mV of margin in Vpp, as the review expected.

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
     - 122.1 dB (ss_hot)
     - 52.1 dB
     - 103.0 dB (ss_hot)
     - 33.0 dB
   * - phase margin, gain of 2
     - >= 55 deg
     - 81.7 deg (tt_low)
     - 26.7 deg
     - 79.5 deg (ff_cold)
     - 24.5 deg
   * - phase margin, -6 dB code
     - >= 55 deg
     - 80.8 deg (tt_low)
     - 25.8 deg
     - 77.9 deg (ff_cold)
     - 22.9 deg
   * - swing
     - >= 1.6 / 1.0 Vpp
     - 1.646 Vpp (ss_hot)
     - 0.046 V
     - 1.152 Vpp (ss_hot)
     - 0.152 V
   * - settling
     - <= 40 ns
     - 15.5 ns (ss_hot)
     - 24.5 ns
     - 16.5 ns (ss_hot)
     - 23.5 ns
   * - CM error, S3 residual only
     - <= 10 mV
     - 0.26 mV (ff_cold)
     - 9.7 mV
     - 1.18 mV (ff_cold)
     - 8.8 mV
   * - supply current
     - <= 3 / 2.5 mA
     - 1.02 mA (tt)
     - 1.98 mA
     - 1.09 mA (tt)
     - 1.41 mA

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
     - 0.56 mS, 4.5 mS
     - 0.71 mS, 6.6 mS
   * - gm1 / C1
     - 150 MHz
     - 188 MHz
   * - nulling resistance
     - 0.93 kOhm (0.78 to 1.02 over the corners)
     - 0.80 kOhm (0.57 to 1.16)
   * - phase margin, gain of 2 and -6 dB code
     - 82.5 and 81.9 deg
     - 83.3 and 82.5 deg
   * - settling (slewing + linear)
     - 14.0 ns
     - 13.3 ns

Both boosters have their unity-gain frequency inside the window from beta times the amplifier's unity-gain frequency to the second pole, at every locked corner and crossing on both kits (SKY130: A1 135 to 169 MHz, A2 99 to 144 MHz, against 64 to 248 MHz; SG13G2: A1 106 to 143 MHz, A2 89 to 132 MHz, against 76 to 266 MHz). The doublet's time constant is therefore at most 1.8 ns, well inside the 40 ns.

Headroom
--------

Every inequality of the plan's headroom table is printed with its margin at every corner, together with the saturation of N1, N4, P1 and P3 and the input and output ranges of both boosters. All margins are positive at the four locked corners on both kits. The tightest are listed here.

.. list-table::
   :header-rows: 1

   * - Kit
     - Inequality
     - Least margin (corner)
   * - SKY130
     - VSD3 >= Vdsat3 + 50 mV
     - 7 mV (ss_hot)
   * - SKY130
     - VREF - swing/4 >= Vgs8 + Vdsat6
     - 12 mV (ff_cold)
   * - SKY130
     - VREF + swing/4 <= VDD - Vdsat5
     - 12 mV (ss_hot)
   * - SKY130
     - VDD - VSD3 - V(X1) >= Vdsat1 + 50 mV
     - 21 mV (tt_low)
   * - SG13G2
     - VSD3 >= Vdsat3 + 50 mV
     - 10 mV (ss_hot)
   * - SG13G2
     - V(X) + Vgs4 <= highest output of A2
     - 12 mV (ss_hot)
   * - SG13G2
     - V(X) - tail >= Vdsat1 + 50 mV
     - 22 mV (ss_hot)
   * - SG13G2
     - VCMI - Vgs1 >= Vdsat3 + 50 mV
     - 22 mV (ss_hot)

Vdsat is the model's own saturation voltage. PSP, the SG13G2 model, reports 0.11 to 0.14 V even in weak inversion, so the SG13G2 margins are conservative.

Switches
--------

The budget is seven time constants in a quarter of the 50 ns phase (12.5 ns). The reset across OUTP/OUTN sees half of each output's load, the reset across X1P/X1N half of X1's capacitance, and S2 and S3 the held node through the resistance of what drives it (CS2, or A3's 1 kOhm).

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
     - 10.0 ns (ss_hot)
   * - S2
     - 7.3 ns (ss_hot)
     - 5.1 ns (ss_hot)
   * - S3
     - 11.9 ns (ss_hot)
     - 10.8 ns (ss_hot)

The CMOS output reset of SKY130 misses at ff_cold (2.4 kOhm at 1.085 V, where both devices are near threshold at -40 C), as the plan expected. The switch table of the next build step decides it, probably as a bootstrapped switch.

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

A transient of S3's main device on a 200 fF held capacitor, with a 1 kOhm source in place of A3 (``tests/test_sizing_devices.py``), leaves 27 % more charge than the hand model on SKY130 and 9 % less on SG13G2. With the half-width dummy it leaves -3.6 mV on SKY130 and -2.0 mV on SG13G2, where the hand model gives +0.5 and +1.4 mV. The residual is the difference of two charges of similar size, so the hand model cannot predict it. Moved onto C5 + C6 = 100 fF, the simulated residual is about 7 mV of output CM error on SKY130 and 4 mV on SG13G2, which leaves little of the 10 mV for A3's offset and the load current. The hold bench on the schematic decides the cm_error row, and the miss of the hand model is listed in the pending list.

The widened-dummy fault is predicted at 34.8 mV on SKY130 (tt_low) and 45.0 mV on SG13G2 (ss_hot), the least of the locked corners, so its margin over 10 mV is 24.8 mV and 35.0 mV. N10's widths come from the switch budget above and C5, C6 from the load and residual budget. Neither was chosen for the fault.

Supply current
--------------

At tt the hand design draws 1.02 mA on SKY130 and 1.09 mA on SG13G2: 80 uA in the first stage, 600 uA in the second, 128 and 200 uA in the four boosters, 120 uA in A3 (its 1 kOhm output needs about 100 uA) and 90 uA in the bias block with IBIAS.

Crossings
---------

Both crossings were evaluated and these miss. They are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Kit, crossing
     - Misses
   * - SKY130, ss -40 C at 1.62 V
     - X1 ceiling by 14 mV, P1 saturation by 98 mV, output low by 28 mV, swing 1.49 Vpp, S3 does not conduct (cm_error 32 mV from the dummy alone)
   * - SG13G2, ss -40 C at 1.08 V
     - X1 ceiling by 30 mV, P1 saturation by 133 mV, output low by 22 mV, swing 0.91 Vpp
   * - SG13G2, ff 85 C at 1.08 V
     - N1 saturation by 66 mV and N4 saturation by 198 mV, because X1 falls to 0.48 V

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
     - 70.0 MHz, 82.5 deg, equal
     - 78.0 MHz, 83.3 deg, equal
   * - linear settling
     - transient of the same macromodel
     - 10 %
     - 13.4 / 13.7 ns
     - 12.5 / 12.6 ns

Five cases stay in as listed misses: three single fingers of 4 to 8 um against the 2 um table (0.73 to 1.32 times the resistance), and the half-width residual on each kit. The macromodel check compares the node equations with a circuit built from the same numbers, so it proves the arithmetic and the phase bookkeeping, not the transistor-level amplifier. That comparison comes with the schematic's loopgain bench.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make sizing``
     - prints the hand design of both kits (part of ``make test``)
   * - ``make sizing-tables``
     - regenerates the gm/Id tables by ngspice, then the sizes tables
   * - ``python -m sagprim.sizing.scamp --kit sky130``
     - one kit
