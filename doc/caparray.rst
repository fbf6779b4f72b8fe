Capacitor array
===============

``caparray`` places unit MIM capacitors of one size in a common-centroid grid inside a ring of dummy units. The unit comes from each kit's own generator: ``cap_mim_m3_1`` from Magic's ``sky130::sky130_fd_pr__cap_mim_m3_1_draw`` on SKY130 (met3 bottom plate, capm with via3 to met4 on top) and ``cap_cmim`` from the SG13_dev ``cmim`` PCell on SG13G2 (Metal5 bottom plate, Vmim to TopMetal1 on top). Placement, wiring and labels are drawn in klayout.db. The amplifier's other metals stay below the plates on both kits.

A terminal is a capacitor with its own top-plate net, bottom-plate net and count of units. Terminals may share a top plate, as the PGA's branches share their summing node. Each terminal's units are placed in pairs mirrored through the centre of the grid, so every terminal's centroid is the centre. The pairs of all terminals are dealt out at even shares of the cells nearest the centre first, so that the terminals spread alike, and the spare cells at the edge of the core become dummies. A terminal with an odd count takes the centre cell, so at most one may be odd. A ring of dummy units surrounds the core, and both plates of every dummy are on the dummy net (VSS in the test cells).

Every unit has the same orientation and the same wiring. Its top plate and its bottom plate's contact each run down in the top metal (met4, TopMetal1) to a track of their net below the row. The tracks are in the bottom-plate metal (met3, Metal5) and run from a trunk left of the array to its last column, so every stub crosses the same tracks wherever it sits in the row. In each channel the top-plate tracks lie between two tracks of the dummy net, which shield them from the plates above and from the bottom-plate tracks below. The trunks are in the top metal and carry the port labels.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``terminals``
     - each terminal's name, top-plate net, bottom-plate net and count of units
   * - ``unit``
     - side of the square unit, um
   * - ``dummy``
     - the net of both plates of every dummy unit
   * - ``columns``
     - columns of the core grid; by default the grid is near square

The constructor refuses an empty terminal list, a repeated terminal name, a count of zero or less, a terminal with both plates on one net, two terminals between the same nets, more than one odd count, and a unit under the kit's smallest MIM (2.0 um on SKY130, the generator's own minimum; 1.145 um on SG13G2, from MIM.a and MIM.f on the 5 nm grid). Each message names the value.

Test cells
----------

``caparray_c1`` is the Miller pair C1/C2 at the sizing table's 600 fF, four units of 150 fF each. ``caparray_pga`` is shaped like the PGA's array, with both sides in one grid and Co at the 1 pF of the gain-of-2 benches. Its unit is a quarter of Co (250 fF), so that the -6 dB branch (Ci = Co/2) is two whole units and every terminal's count is even. A half-size unit would match the others worse by its perimeter, and two units in series would leave a floating node. The Ci branches of gains 1, 2 and 4 are 4, 4 and 8 units.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Terminals (top/bottom, units)
   * - ``caparray_c1``
     - ZN ZP OUTP OUTN VSS
     - C1 (ZN/OUTP, 4), C2 (ZP/OUTN, 4)
   * - ``caparray_pga``
     - SUMP SUMN FBP HP I1P I2P I4P FBN HN I1N I2N I4N VSS
     - per side: Co (SUM/FB, 4), the -6 dB branch (SUM/H, 2), Ci of gains 1, 2 and 4 (SUM/I1, SUM/I2 and SUM/I4; 4, 4 and 8)

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Unit side, um
     - Grid with ring
     - Size, um
   * - ``caparray_c1``
     - SKY130
     - 8.51
     - 4 x 6 (8 units, 16 dummies)
     - 71.40 x 56.84
   * - ``caparray_c1``
     - SG13G2
     - 9.95
     - 4 x 6
     - 85.14 x 79.70
   * - ``caparray_pga``
     - SKY130
     - 11.03
     - 8 x 10 (44 units, 36 dummies)
     - 148.47 x 171.64
   * - ``caparray_pga``
     - SG13G2
     - 12.86
     - 8 x 10
     - 190.70 x 247.03

Ratios
------

``python -m sagprim.checks.capratio`` reads signoff's extracted netlist of an array and prints each terminal's capacitance in units, and ``make capratio`` runs it on both arrays of both kits after ``signoff run``. A terminal's capacitance is the sum of its MIM devices, each from the kit's area and perimeter capacitance (the models' own coefficients, 2 fF/um2 on the plate grown by 0.075 um a side on SKY130, 1.5 fF/um2 and 0.04 fF/um of perimeter on SG13G2), plus the extracted wiring capacitance between its two nets. One unit is the median of the terminals' capacitance per unit, so that what every unit carries alike cancels and one wrong terminal does not move the others. Every terminal must lie within 1 % of its count. One unit more or less on the largest terminal (8 units) moves its ratio by about 12 %. A device with its plates the wrong way round fails by name, and a missing or garbled netlist exits 2.

The hand calculation gives a 250 fF unit of 249.98 fF on SKY130 (11.03 um) and 250.13 fF on SG13G2 (12.86 um). On both kits the MIM devices of each terminal of the built ``caparray_pga`` sum to exactly its count times that figure, as the tests check. On SKY130, Magic also puts about 12 fF directly between the two plates of every unit, so the extracted unit is 261.92 fF and C1 is 629.6 fF against its 600 fF. The same 11.4 fF appears on a single generated unit extracted alone. We have not found whether this capacitance is physical or counted twice. It does not move the ratios.

Results
-------

Figures from ``signoff run`` of both configurations on 2026-12-25, with ``parasitics = "c"``. DRC, LVS and extraction passed for both cells on both kits. LVS matched 24 devices and 5 ports on ``caparray_c1`` and 80 devices and 13 ports on ``caparray_pga``, because the dummies are in the schematic too. ``make check-layout`` put every terminal's centroid on the array's centre (0.000 um, bound 0.010 um). ``make capratio`` on the netlists of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ``caparray_c1``, ratio against count
     - C1 -0.01 %, C2 +0.01 %
     - C1 -0.03 %, C2 +0.03 %
   * - ``caparray_c1``, extracted unit
     - 157.41 fF
     - 151.34 fF
   * - ``caparray_pga``, worst ratio against count
     - -0.10 % (CI1N), +0.10 % (CHN)
     - +0.08 % (CHN)
   * - ``caparray_pga``, extracted unit
     - 261.92 fF
     - 251.89 fF
   * - wiring between a terminal's plates, per unit
     - 12 fF
     - 1.2 to 1.8 fF
   * - wiring capacitance of the cell (signoff's figure)
     - 227 fF and 1880 fF
     - 193 fF and 1582 fF

The ``cap_spacing`` fault (``tests/faults/cap_spacing.patch``) pulls the second dummy of the top row of every array towards the first, to half the MIM spacing rule. Both signoff configurations plant it and require DRC of ``caparray_pga`` to fail, and in the same run it was caught by capm.2a on SKY130 (0.84 um) and MIM.b on SG13G2 (0.60 um). In a patched copy the decks also reported via3 and capm enclosure rules on SKY130, where the first dummy's vias now land on the moved plate, and TM1.b on SG13G2.
