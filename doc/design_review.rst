Design review
=============

The plan was reviewed before any design work, by reviewers who had only the requirements and the plan, and read twice more after it was amended (R14 to R20). The review's report (Design review of the plan) gives a failing case for each finding, and most of its figures come from small ngspice runs on the kits' models; none of those runs has been repeated in this project, except the switch resistances of R14 (see Second review of the plan). The plan was changed to remove each case, and no limit of the specification was eased.

The last column names the test or run that covers each finding. Most of them belong to later build steps and do not exist yet, and the table says so. A finding counts as covered only when its test has run in CI and passed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 V step from a reset output of 0 V needs VREF + 0.5 V per side. OUTP reaches 1.15 V on SG13G2 against a 1.08 V supply at ss_hot and tt_low, and OUTN at 0.5 V sits at or below CS2 on SKY130.
     - serious
     - The step bench moves the differential output from -0.5 V to +0.5 V without a reset. The hold bench holds both extremes of the swing row (+-0.8 V on SKY130, +-0.5 V on SG13G2).
     - step and hold benches, in CI on the schematic at every locked corner. The step moves the output from -0.5 V to +0.5 V inside one hold phase, and the hold bench holds +-0.8 V (SKY130) and +-0.5 V (SG13G2) and zero. After the hold-phase change of R30, SKY130 settles in 20.4 ns and SG13G2 in 18.9 ns at the most.
   * - R2
     - With the summing nodes at VREF (1.0 V) and X at 0.35 V, N1 has 68 mV across it on SKY130. Its gm ro falls from about 50 to 4 and the DC gain loses 16 to 20 dB.
     - serious
     - A separate input level VCMI, checked in the headroom table at every corner. A2 is a PMOS-input folded cascode.
     - sizing headroom table, run in CI by ``make sizing`` and ``tests/test_sizing.py``: VCMI is 1.057 V on SKY130 and 0.568 V on SG13G2, and N1's saturation holds at every locked corner. The ac bench runs in CI on the schematic at every locked corner and prints its operating point (``vcmi_v``, ``x1p_v``, ``cs2_v``), with a DC gain of at least 140.7 dB on SKY130 and 107.4 dB on SG13G2.
   * - R3
     - Vgs8 peaks at -40 C, not at ss_hot. Sized at ss_hot, N8 gives 0.54 V at ff_cold and the SKY130 swing falls to about 1.50 Vpp. At the ss -40 C crossing X1cm reaches 1.43 to 1.45 V against a 1.40 V ceiling.
     - serious
     - The sizing code covers every locked corner and the crossings. N8 is long and sized cold. VREF sits at the middle of the shared output range. A crossing that still misses is kept as a row and listed.
     - sizing at every locked corner and both crossings, run in CI (``make sizing``, ``tests/test_sizing.py``). After the resize to layout fingers (2026-12-25) N8 is 93/2 um on SKY130, Vgs8 is highest at ff_cold and the hand swing is 1.648 Vpp at its worst locked corner. Both kits miss headroom rows at the ss -40 C crossing, and SG13G2 also at ff 85 C, each listed in the pending list. ``make crossings`` runs the benches there (Hand sizing of scamp, Simulated crossings).
   * - R4
     - An nfet_01v8 zero-nulling device with its gate at VDD measures 0.16 to 8 GOhm at X1 = 1.2 to 1.45 V on SKY130, so C1 is open and the phase margin fails. NMOS reset switches fail the same way.
     - serious
     - A PMOS in triode with its gate at VSS (or a replica-biased device) on the X1 side of C1, and CMOS reset switches. The sizing code tabulates each resistance at every corner.
     - sizing resistance table, run in CI: a PMOS of 8/0.15 um with its gate at VSS gives 0.78 to 1.02 kOhm on SKY130, and a CMOS pair 0.57 to 1.16 kOhm on SG13G2, at the locked corners. The CMOS output reset of SKY130 misses its budget at ff_cold and is listed. The loopgain bench runs in CI on the schematic, where the SKY130 phase margin is at least 71.0 deg (ff_cold) with the PMOS nulling device.
   * - R5
     - With the first per-run ceilings one kit needs about 66 core-minutes of simulation, and both kits with fault builds exceed 140, which is over 70 minutes on two cores.
     - serious
     - A budget of about 90 core-minutes with ceilings per bench, ``.ic`` starts for the switched-capacitor benches, fault builds that remake only what they touch, and capacitance-only extraction of the primitives' test cells.
     - the CI wall time, measured at each landing. With the input pair, its layout checks and their three faults per configuration, 2026-12-24: ``.ci/run`` on a clean clone pinned to two cores took 61 to 68 s in three runs (35 s before the layout checks), 73 and 77 s in two runs once the hand sizing and its ngspice comparisons were added, and 111 s once the amplifier's schematic and its seven benches ran at every locked corner on both kits (``signoff run`` alone took 16 s on SKY130 and 21 s on SG13G2 on an unloaded machine). With the step, swing, hold and fft benches, the hold bench's 40 mismatch samples and the widened-dummy fault, one run took 804 s (22.7 core-minutes), of which the spec check took 395 s on SG13G2 and 193 s on SKY130. With the loops and kick benches and the booster output capacitors, one run took 952 s on two pinned cores (spec check 481 s on SG13G2 and 220 s on SKY130). After the hold-phase change of R30 (integrator, larger C3 to C6, six-point gm/Id tables), one run took 647 s on two pinned cores of a machine that runs the SG13G2 hold bench in 11.3 s where the earlier figures were taken at 16.9 s (spec check 342 s on SG13G2 and 141 s on SKY130). After the resize to layout fingers and with the 0.5 ns short forms (R31), one run on 2026-12-25 took 545 s on two pinned cores (spec check 205 s on SG13G2 and 102 s on SKY130). With the mirror and capacitor array test cells (four more cells per kit through DRC, LVS and extraction, their layout checks, the capacitor ratios and the cap_spacing fault), one run of commit 898f521 on 2026-12-25 took 633 s on two pinned cores (spec check 201 s on SG13G2 and 109 s on SKY130, faults check 64 s on SG13G2). The amplifier's layout and its extracted netlists are not built yet. On the finger-split stand-in the benches' CI forms come to about 41 min of CI on two cores, and run by run several SG13G2 benches pass their ceilings (listed as ``budget:bench:extracted``).
   * - R6
     - The loop from X1 through CS2 and D to N8 never reaches a port, so a probe at the outputs reports the second loop only.
     - serious
     - The first loop is judged from its response to an IBIAS step at X1P and X1N, compared once with a probe at D in a schematic-only copy.
     - cmprobe bench, in CI on the schematic at every locked corner: a probe at D in a copy of the netlist reads 64.2 deg (SKY130) and 73.5 deg (SG13G2) at the least. The IBIAS step of the cmloop bench runs too, but the first loop rings too little for its peak decay to read a margin, which is a listed miss.
   * - R7
     - With the smallest SKY130 pair, C5 = C6 = 25 fF and a 100 kOhm A3 output, the uncompensated error is 13.5 mV but the widened dummy gives only 7.4 mV, so the fault passes cm_error.
     - serious
     - A3's output impedance near 1 kOhm. N10 and C3 to C6 are fixed once from loading, settling and the yield budget. The sizing code and a schematic bench simulate the fault at every corner and report its margin. A fault without margin stays a listed miss.
     - sizing fault table, run in CI: the widened dummy is predicted at 34.8 mV on SKY130 and 45.0 mV on SG13G2 at the least of the locked corners, with N10 sized from the switch budget and C5 = C6 = 50 fF. With C5 = C6 = 50 fF the hold bench with the fault (``dummy_width``, a fault entry of both configurations) read 32.7 mV on SKY130 and 14.7 mV on SG13G2 at the least. After R30 (C5 = C6 = 400 fF, C3 = C4 = 200 fF) it reads 6.7 to 7.8 mV on SKY130 and 5.2 to 6.6 mV on SG13G2 at the locked corners, run once on a patched copy, so the fault has no margin over 10 mV and stays a listed miss. The hand design gives 5.9 and 9.2 mV. signoff skips the entry while cm_error waits for the layout.
   * - R8
     - An output railed by the A3-swap fault misses every staircase level, so an interpolation finds no crossing and crashes, which does not count as a catch.
     - minor
     - vpp_diff = 0 where the first level misses, and an error where no level misses, each with a test.
     - ``tests/test_sc_benches.py``, run in CI: a first level just past 0.1 % gives 0, no level past it fails, and a railed output gives 0. Before the booster capacitors of R21 the swing bench read 0 on SKY130 at ff_cold, where the stage oscillated.
   * - R9
     - nfet_01v8 has no model under 0.42 um. SG13G2 fingers under 0.3 um off the 10 nm grid are drawn without contacts and KLayout goes on.
     - minor
     - Device generation refuses such sizes with the values in the message. ``switchpair`` will call the same check.
     - ``tests/test_devices.py`` (test_size_the_kit_cannot_take, test_size_just_inside), run in CI. The switchpair test is not written yet.
   * - R10
     - ``ihp-sg13g2`` from a locked file is refused by a library that knows only ``sg13g2``.
     - minor
     - One table maps every spelling. ``nokit``, an unset PDK_ROOT and a missing kit file raise errors that name the kits or the path.
     - ``tests/test_kits.py``, run in CI.
   * - R11
     - The loopgain bench's summing nodes touch only capacitors and gates, so they settle at a capacitive divider of the supply ramp.
     - minor
     - They are biased at VCMI through a large bench resistor, and the bench prints the level.
     - loopgain bench, in CI on the schematic: 100 MOhm to VCMI with a DC-only differential servo, and the bench prints the summing nodes' level (``sump_v``, ``sumn_v``), within 1.2 mV of VCMI at every locked corner.
   * - R12
     - The threshold table left out the locked ff -40 C corner.
     - minor
     - The table lists every locked corner and both crossings, at each device's own Vds.
     - gm/Id tables of the sizing code at tt, ss 85 C, ff -40 C and both crossings (tt_low shares the tt table), committed with their generator and read in CI, with a test that regenerates two of them unchanged.
   * - R13
     - Magic's resistance extraction can fail on cells with no MOS, such as the capacitor array and guard ring test cells.
     - minor
     - ``parasitics = "c"`` for the primitives' test cells and ``"rc"`` for the blocks.
     - the diffpair cell runs with ``"c"`` in both signoff configurations. The capacitor array is not built yet.

   * - R14
     - A CMOS switch at mid-supply barely conducts at the cold crossing on SKY130, so the PGA's sampling and reset switches cannot settle in a 50 ns phase, and no PGA row would show it.
     - serious
     - A switch table in the sizing code with every switch's resistance at every corner and crossing, a budget of seven time constants in a quarter phase, a bootstrapped NMOS switch where a CMOS pair misses it, and a transient bench of the extracted PGA at every code.
     - switch table, bootswitch bench and PGA transient bench. Not built yet. The case itself was run, see below.
   * - R15
     - Held at +-0.8 V on SKY130 at 1.62 V, the load current pulls the output common mode down by some 7 mV at either sign while S3's residual charge pushes it up by some 12 mV, so both extremes read 5 mV and pass while zero output would read 12 mV.
     - serious
     - The hold bench also holds zero, and cm_error and cm_within take the worst of the three levels.
     - hold bench, in CI on the schematic at every locked corner: three levels at each of three input common modes, the worst of the nine. Before R30, SKY130 at ss_hot read 12.5 mV at both extremes and 4.4 mV at zero, the case itself. After R30 and the resize to layout fingers the extremes read 2.8 to 3.4 mV and zero 1.7 to 2.0 mV there (``signoff sim`` of the hold bench, 2026-12-25), and the row is met at every locked corner. The bench reads each extreme after a hold at zero. An extreme held after the other extreme reads further from VREF on SKY130.
   * - R16
     - A3 and C5/C6 sense the outputs inside the cell, so a probe at the output pins opens neither the second common-mode loop nor, in the PGA, the loop through Co.
     - serious
     - The second loop is judged from the closed loop's response, compared once with a probe at G9 in a schematic copy. The PGA brings the output ends of Co to pins FBP/FBN for its probe.
     - cmprobe bench, in CI on the schematic: a probe at G9 in a copy of the netlist reads 49.5 deg (SKY130) and 80.0 deg (SG13G2) at ff_cold, the least. The cmloop bench's VREF step runs beside it. The PGA loopgain bench is not built yet.
   * - R17
     - A cascode on the bootstrapped switch's gate pull-down rises only to VDD minus a threshold, so at a 1.04 V input it holds about 2 V on SKY130, over the kit's 1.8 V.
     - serious
     - The pull-down's middle node is held at VDD during the on phase. The bootswitch bench prints each device's largest terminal difference at the highest input, for both signs.
     - bootswitch bench. Not built yet.
   * - R18
     - From a two-pole model: a current step into the outputs reads 39 degrees for a true 52, and an IBIAS step filtered by a slow bias pole shows no overshoot for a true 39.
     - serious
     - The second loop from a VREF step, which the output common mode follows as T/(1 + T). The first loop from the decay of successive ringing peaks at X1P/X1N. Each compared with a probe in a schematic copy at tt and at the corner with the least margin.
     - cmloop and cmprobe benches, in CI on the schematic at every locked corner. Compared at tt and ff_cold: the VREF step reads the second loop 6 deg below the probe at G9 on SKY130 and 18 deg below on SG13G2, and the first loop does not ring enough for the peak decay. The step methods are kept as stretch rows, and the project's rows read the probes (Hand sizing of scamp, The schematic against the hand design).
   * - R19
     - A bench that starts inside the on phase leaves the boost capacitor uncharged, so the bootstrapped gate reaches 1.67 V instead of 2.74 V and 71 mV of a 0.8 V difference remains after the first reset.
     - minor
     - The switched-capacitor benches start in the switches' off phase.
     - step, swing, hold and fft benches start in the hold phase, with S2 and S3 open, from ``.ic`` levels of an operating point in the sampling phase. No bootstrapped switch exists yet, and the PGA transient bench is not written.
   * - R20
     - The PGA's transient rows ran only at tt and one extreme, so no code was ever clocked at ff_cold.
     - minor
     - The PGA transient bench runs at every locked corner.
     - PGA transient bench. Not written yet, not run.
   * - R21
     - The continuous gain-of-2 hold network on SKY130 at ff_cold, kicked by 10 mV differential, rings at about 225 MHz and grows from 1.2 to 34.5 mV peak-to-peak, with 182 mV between the A1 outputs. The loopgain row still reads 71.2 degrees, because its probe leaves the booster loops closed.
     - serious
     - Probes at both outputs of each booster pair with a 45 degree row of our own, a kick bench, and the A1 loop compensated.
     - loops and kick benches, in CI on the schematic at every locked corner, and once at both crossings. Before the mend the loops bench read the SKY130 A1 pair at -2.0 degrees at ff_cold, and the kick bench read a growth of 52.4 with 37.5 mV of late ripple there. Every booster now drives a MIM capacitor to its rail (Schematic of scamp, Every loop). After R30 the pairs read at least 58.4 degrees on SKY130 and 54.9 on SG13G2, and every kick decays, with a growth of at most 0.000013 at the locked corners. The SG13G2 clocked kick at the ff 85 C crossing failed from a hold droop, not a ring, and now reads a growth of 0.034 with 0.004 mV late (``make crossings``).
   * - R22
     - A 1 V step inside a long hold settles in 47 ns on SKY130 at tt, because a ripple grows over the hold.
     - serious
     - As R21. The step bench steps inside the hold phase.
     - step and kick benches, in CI on the schematic at every locked corner. With the booster capacitors the SKY130 step settles in 12.4 to 17.6 ns (34.4 ns at tt before). The clocked kick, 10 mV inside a hold of 1.14 us, decays at every locked corner.
   * - R23
     - SG13G2 with the input and Ci's hold reference at VCMI, as the supply bench does, holds 17.7 to 28.5 mV against VREF at the locked corners, because the summing nodes rise by (VREF - VCMI)/2 in the hold phase.
     - serious
     - The hold bench takes its input common mode and Ci's hold reference at VREF, as a preceding stage of the same kind delivers.
     - hold bench, in CI on the schematic at every locked corner, with Ci's hold reference at VREF and the input common mode at VREF - 10 mV, VREF and VREF + 10 mV (R28). The supply bench still samples at VCMI and reads only the current.
   * - R24
     - With the input at VREF the row still fails: SG13G2 at ff_cold holds -11.4 to -13.3 mV, mostly A3's phase-1 error of -7.7 mV from a P5 replica trimmed at tt, and SKY130 at ss_hot -11.2 mV at the extremes.
     - serious
     - A3's phase-1 error from gain, at every corner, rather than a trim.
     - A3's diode source is set by a slow integrating DDA, and the trim is gone (Schematic of scamp, Second common-mode loop). The ac bench, in CI at every locked corner, puts the phase-1 output common mode within 0.05 mV of VREF on SKY130 and 0.17 mV on SG13G2. The hold bench reads at most 3.75 and 2.45 mV, and 40 of 40 mismatch samples hold within 10 mV on both kits.
   * - R25
     - SG13G2 stops working at the ff 85 C, 1.08 V crossing: X1 at 0.43 V and CS2 at 0.11 V, the output common mode 85 to 99 mV below VREF.
     - serious
     - Mend the first stage's levels there, or list the crossing after three recorded attempts with its best figure.
     - ``make crossings``, outside CI. The integrator brings the hold figure there from 70.7 to 18.8 mV, but X1 still sits at 0.42 V with N1 and N4 out of saturation. Three attempts are recorded in Hand sizing of scamp, section Crossings (best 11.1 mV, with a change that moves every locked corner's phase-1 error by up to 2 mV), and the row is listed in ``signoff/pending``.
   * - R26
     - A probe at one booster output reads the pair high: 0.8 degrees on SKY130 at ff_cold while the pair's differential mode reads -2.0 and its common mode 9.1 degrees.
     - serious
     - Probes at both outputs of each pair at once, in differential and common mode, the worse mode held as the row.
     - loops bench, in CI on the schematic at every locked corner, with ``tests/test_loops.py`` on ideal loops of known margin. Before the mend it read -2.0 (differential) and 9.1 degrees (common mode) for the SKY130 A1 pair at ff_cold, the figures of the review. The single-output probe was not rebuilt.
   * - R27
     - A kick bench that compares late with early ripple passes a steady oscillation, which reads a ratio of 1.000 from 0.6 to 2.4 us.
     - serious
     - A kick fails when its late ripple exceeds 0.3 of the early one or 0.1 mV peak-to-peak, with the early window a few ring periods after the kick and the clocked kick inside a hold of at least 1 us.
     - kick bench and our rows ring_growth and ring_late, in CI at every locked corner. ``tests/test_kick.py`` passes a decaying ring and fails a growing ring, a steady ring and rings just past each bound.
   * - R28
     - Both Ci and Co sample the input, so an input common mode of VREF + e moves the summing nodes by -e in the hold phase, and the held first loop passed about 0.75 of it to the output. A preceding stage may be 10 mV off VREF.
     - serious
     - The hold bench at input common modes of VREF - 10 mV, VREF and VREF + 10 mV, the worst of the nine readings, the mismatch samples at the worse side, and cm_shift_mv printed. The input term is the fourth part of the hand design's held error.
     - hold bench, in CI at every locked corner, with ``tests/test_sc_benches.py`` on its readings and our row yield_side, which holds the samples' side to the side that reads worse at tt (VREF + 10 mV on both kits). cm_shift_mv is -0.24 mV on SKY130 and -0.93 mV on SG13G2 per 10 mV at tt, against -2.0 and -7.7 mV before R30. The hand design is compared with the bench in ``tests/test_sizing_hold.py``, which SKY130 passes and SG13G2 misses by a factor of 1.7 (listed).
   * - R29
     - One 620 ns continuous kick took 24.5 s at a 0.02 ns step, so four kicks per corner would exceed their ceiling.
     - minor
     - The kick at a 0.1 ns step, with a 40 s ceiling per run.
     - kick bench, in CI, one deck per corner with two 600 ns continuous kicks and one 1.2 us clocked kick at 0.1 ns. On 2026-12-24 it took 16.1 to 17.2 s per corner on SKY130 and 33.1 to 35.6 s on SG13G2, each alone on one pinned core at tt and ss_hot. SG13G2 is near the ceiling on the schematic, which is listed. The CI time is in the review row R5.
   * - R30
     - The held common-mode loops had almost no gain: on SG13G2 at ff_cold D moved only 0.06 of X1's common mode and G9 not at all, so the output common mode followed the input common mode by 1.0 mV per mV.
     - serious
     - Hold capacitors large against the gates they drive, and a phase-1 loop whose error is small from A3's gain at every corner.
     - C3 and C4 are 200 fF and C5 and C6 400 fF on both kits, which puts 0.27 to 0.37 of D and about 0.5 of G9 on them by the hand design, and A3 has its integrator (R24). The hold bench, in CI at every locked corner with 40 mismatch samples, meets cm_error and cm_yield on the schematic on both kits. The differential loop's margin fell to 64.4 degrees on SKY130 and 70.7 on SG13G2 at ff_cold (71.0 and 74.2 before), and the widened-dummy fault lost its margin (R7).
   * - R31
     - signoff extracts one transistor per finger. In 2 um fingers the amplifier was 1,623 transistors on SKY130 and 2,194 on SG13G2, and the split netlist ran the step bench 16 and 27 times slower than the schematic.
     - serious
     - Fingers of at most 8 um in saturation, gm/Id tables at those widths, and short forms of the benches costed on a finger-split stand-in before the layout.
     - ``tests/test_sizing_fingers.py`` and ``tests/test_standin.py``, in CI. The stand-in holds 581 transistors on SKY130 and 748 on SG13G2. ``make standin-times``, outside CI, timed every bench on it (Hand sizing of scamp, Finger-split stand-in and the extracted budget), and the hold, swing, FFT, step and supply benches run in CI with 0.5 ns steps.
   * - R32
     - SG13G2's N1 and N2 in 13 fingers each cannot share one centroid in ABBA or ABBA/BAAB rows.
     - serious
     - An even finger count at one width for every device that the centroid check covers and every matched mirror or pair.
     - ``tests/test_sizing_fingers.py``, in CI: every matched device of both kits has an even count, N3 and P3 share a finger with their bias diodes at whole ratios, and an odd count is refused. N1 and N2 are 4 fingers each on both kits.
   * - R33
     - The kit's KLayout LVS, which the specification names, never runs on SG13G2.
     - serious
     - A make target of ours runs the kit's deck on every SG13G2 cell in CI, with a planted case.
     - Not built yet (the issue on KLayout LVS). ``signoff/pending`` holds ``unbuilt:lvs:sg13g2_klayout``.
   * - R34
     - With R extracted, a cut by net name misses the devices on the other pieces of D, G9 and the booster outputs.
     - minor
     - The probes gather the devices on every piece of a net and move each finger's terminal.
     - Not built yet (the extracted benches of build step 5). ``signoff/pending`` holds ``unbuilt:bench:cmprobe_rc``.

The review also checked that xschem's commented-out top ``.subckt`` line is no fault. signoff restores it, and ``sagprim.netlist`` does the same when our tests read a schematic netlist (``tests/test_netlist.py``).

Second review of the plan
-------------------------

A later reading of the plan and the specification, without simulation, raised three cases. They are the findings R14, R15 and R16 above, which the plan already carries.

1. CMOS switches at mid-supply (R14). Held. The shortest run that shows it is one transmission gate at DC: ``python3 benches/switch_ron.py`` (SKY130 nfet 4/0.15 um with pfet 8/0.15 um, SG13G2 nmos 2/0.13 um with pmos 4/0.13 um, with the kits' models as signoff loads them). Run on 2026-12-24:

   .. list-table::
      :header-rows: 1

      * - Point
        - SKY130 at 1.04 V (kOhm)
        - SKY130 at 0.90 V (kOhm)
        - SG13G2 at 0.60 V (kOhm)
      * - tt, 27 C, nominal supply
        - 2.33
        - 1.91
        - 2.36
      * - tt_low, 27 C, minimum supply
        - 2.21
        - 7.95
        - 3.52
      * - ss_hot, 85 C, minimum supply
        - 1.95
        - 4.99
        - 5.28
      * - ff_cold, -40 C, nominal supply
        - 3.96
        - 1.59
        - 1.69
      * - ss, -40 C, minimum supply (crossing)
        - 15.0
        - 239
        - 15.1

   The budget of seven time constants with 1 pF in a quarter of a 50 ns phase allows 1.786 kOhm. Only the ff_cold points at 0.90 V on SKY130 and at 0.60 V on SG13G2 meet it, so the switches of the PGA and the output reset need the bootstrapped switch or much wider pairs, as the plan says. At the ss -40 C crossing these figures are lower than the plan's (40 and 580 kOhm on SKY130). The plan's figures match the kit's older ngspice model library (``libs.tech/ngspice``), which gave 39.5 and 584 kOhm at that point when the same deck was run once with it (a scratch run, not kept), while our benches and signoff use the combined models. The conclusion is the same with either. Not built yet: the switch table, ``bootswitch`` and the PGA transient bench, each listed in ``signoff/pending``.
2. Hold bench reading the common mode only where two errors cancel (R15). Held for the plan as first written. No run was made, because the amplifier does not exist yet. Not built yet: the hold bench, listed with the three levels in its pending row.
3. A probe at the output pins opens neither the second common-mode loop nor the PGA loop (R16). Held for the plan as first written. No run was made, for the same reason. Not built yet: the loopgain and cmloop benches and the PGA's FBP/FBN pins, listed in their pending rows.
