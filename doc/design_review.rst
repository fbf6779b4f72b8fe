Design review
=============

The plan was reviewed once before any design work, by reviewers who had only the requirements and the plan. The review's report (Design review of the plan) gives a failing case for each finding, and its figures come from small ngspice runs on the kits' models; none of those runs has been repeated in this project. The plan was changed to remove each case, and no limit of the specification was eased.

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
     - step and hold benches at every corner. Not written yet, not run.
   * - R2
     - With the summing nodes at VREF (1.0 V) and X at 0.35 V, N1 has 68 mV across it on SKY130. Its gm ro falls from about 50 to 4 and the DC gain loses 16 to 20 dB.
     - serious
     - A separate input level VCMI, checked in the headroom table at every corner. A2 is a PMOS-input folded cascode.
     - sizing headroom table and the ac bench's printed operating point. Not written yet, not run.
   * - R3
     - Vgs8 peaks at -40 C, not at ss_hot. Sized at ss_hot, N8 gives 0.54 V at ff_cold and the SKY130 swing falls to about 1.50 Vpp. At the ss -40 C crossing X1cm reaches 1.43 to 1.45 V against a 1.40 V ceiling.
     - serious
     - The sizing code covers every locked corner and the crossings. N8 is long and sized cold. VREF sits at the middle of the shared output range. A crossing that still misses is kept as a row and listed.
     - sizing tests and the crossing runs. Not written yet, not run.
   * - R4
     - An nfet_01v8 zero-nulling device with its gate at VDD measures 0.16 to 8 GOhm at X1 = 1.2 to 1.45 V on SKY130, so C1 is open and the phase margin fails. NMOS reset switches fail the same way.
     - serious
     - A PMOS in triode with its gate at VSS (or a replica-biased device) on the X1 side of C1, and CMOS reset switches. The sizing code tabulates each resistance at every corner.
     - sizing resistance table and the loopgain bench. Not written yet, not run.
   * - R5
     - With the first per-run ceilings one kit needs about 66 core-minutes of simulation, and both kits with fault builds exceed 140, which is over 70 minutes on two cores.
     - serious
     - A budget of about 90 core-minutes with ceilings per bench, ``.ic`` starts for the switched-capacitor benches, fault builds that remake only what they touch, and capacitance-only extraction of the primitives' test cells.
     - the CI wall time, measured at each landing. Input pair only, 2026-12-24: ``.ci/run`` on a clean clone pinned to two cores took 35 s, of which ``make`` 5 s. No simulation bench runs yet, so the budget itself has not been tested.
   * - R6
     - The loop from X1 through CS2 and D to N8 never reaches a port, so a probe at the outputs reports the second loop only.
     - serious
     - The first loop is judged from its response to an IBIAS step at X1P and X1N, compared once with a probe at D in a schematic-only copy.
     - cmloop bench. Not written yet, not run.
   * - R7
     - With the smallest SKY130 pair, C5 = C6 = 25 fF and a 100 kOhm A3 output, the uncompensated error is 13.5 mV but the widened dummy gives only 7.4 mV, so the fault passes cm_error.
     - serious
     - A3's output impedance near 1 kOhm. N10 and C3 to C6 are fixed once from loading, settling and the yield budget. The sizing code and a schematic bench simulate the fault at every corner and report its margin. A fault without margin stays a listed miss.
     - sizing fault table and the dummy_width fault entry. Not written yet, not run.
   * - R8
     - An output railed by the A3-swap fault misses every staircase level, so an interpolation finds no crossing and crashes, which does not count as a catch.
     - minor
     - vpp_diff = 0 where the first level misses, and an error where no level misses, each with a test.
     - swing bench post script tests. Not written yet, not run.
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
     - loopgain bench. Not written yet, not run.
   * - R12
     - The threshold table left out the locked ff -40 C corner.
     - minor
     - The table lists every locked corner and both crossings, at each device's own Vds.
     - gm/Id tables of the sizing code. Not written yet, not run.
   * - R13
     - Magic's resistance extraction can fail on cells with no MOS, such as the capacitor array and guard ring test cells.
     - minor
     - ``parasitics = "c"`` for the primitives' test cells and ``"rc"`` for the blocks.
     - the diffpair cell runs with ``"c"`` in both signoff configurations. The capacitor array is not built yet.

The review also checked that xschem's commented-out top ``.subckt`` line is no fault. signoff restores it, and ``sagprim.netlist`` does the same when our tests read a schematic netlist (``tests/test_netlist.py``).
