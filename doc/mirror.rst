Cascoded mirror
===============

``mirror`` draws a current mirror of either polarity from a diode-connected reference branch, with one or more output branches at whole ratios and, where asked, a cascode above each output. The device cells come from each kit's own generator, as for the input pair. Placement, wiring, the ring and the labels are drawn in klayout.db.

Mirror devices and cascodes sit in rows of their own. A unit is a two-finger device with its drain in the middle where every branch's finger count allows it, otherwise a single finger. The units of a group (mirror or cascode) are laid out in a sequence that reads the same under a half turn of the array, so every branch's centroid falls on the group's centre. At most one branch may have an odd number of units, and it takes the centre cell. The row count is the one that makes the group nearest to square, unless it is given. Each row has a dummy finger of the same size at both ends, with gate, source and drain on the rail, and units are 0.6 um apart as in the input pair.

Each row has its gate tracks above it and its source and drain tracks below it, in metal 2. Every net other than the rail has one metal 3 column beside the rows that joins its tracks. The reference's gate and the first output's nets are joined on the left and the second output's nets on the right. The source tracks run to the ring in metal 1. A ring of tap surrounds the cell, a substrate ring around NMOS and an n-well tie ring around PMOS with the well drawn over the whole cell. Tap strips between the rows join the ring in metal, because SKY130's Magic rules want every P diffusion within 15 um of an n-well tie (LU.3), and the middle of the PMOS test cell is farther than that from its ring.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - ``kind``
     - ``nmos`` or ``pmos``
   * - ``w``, ``l``, ``fingers``
     - finger width and length of the mirror devices, and the reference's finger count
   * - ``outputs``
     - each output's name, ratio to the reference, drain net and, where cascoded, the cascode's name, gate and drain nets
   * - ``cascode_w``, ``cascode_l``, ``cascode_fingers``
     - size of each cascode
   * - ``rows``, ``cascode_rows``
     - row counts; 0 picks the squarest

The constructor refuses a ratio that is not a whole number, finger counts that cannot be placed with every branch centred (more than one odd count of units, or a row count that does not divide them), and outputs of which only some are cascoded. Each message names the values.

Test cells
----------

Both test cells take their sizes from the amplifier's sizes table (``sagprim/blocks/scamp/sizes``), so they carry the fingers that the amplifier will use. ``python -m sagprim.cells`` writes their xschem schematics from the same objects.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Devices
   * - ``mirror_p3``
     - VDD VBP3 YN YP X1N X1P GP1 GP2
     - the bias diode B_P3 (reference, drain and gate on VBP3), the sources P3 and P4 at 4 times its fingers (drains YN and YP), and the cascodes P1 and P2 (sources YN and YP, drains X1N and X1P, gates GP1 and GP2)
   * - ``mirror_n3``
     - VSS VBN3 TAIL
     - the bias diode B_N3 and the tail N3 at 7 times its fingers; the amplifier's tail has no cascode, so neither has this cell

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit
     - Fingers (w x l, um)
     - Rows
     - Size, um
   * - ``mirror_p3``
     - SKY130
     - B_P3 4, P3 and P4 16 (7.59 x 1); P1 and P2 10 (7.41 x 0.5)
     - 2 of 9 two-finger units; 2 of 10 single fingers
     - 44.54 x 57.84
   * - ``mirror_p3``
     - SG13G2
     - B_P3 14, P3 and P4 56 (7.86 x 2); P1 and P2 14 (6.93 x 0.5)
     - 7 of 9 two-finger units; 2 of 14 single fingers
     - 66.39 x 126.98
   * - ``mirror_n3``
     - SKY130
     - B_N3 2, N3 14 (1.88 x 1)
     - 2 of 8 single fingers
     - 26.38 x 15.99
   * - ``mirror_n3``
     - SG13G2
     - B_N3 2, N3 14 (7.36 x 1)
     - 2 of 8 single fingers
     - 27.07 x 26.78

Results
-------

Figures from ``signoff run`` of both configurations on 2026-12-25, with ``parasitics = "c"``. DRC, LVS and extraction passed for both cells on both kits, with 5 devices and 8 ports on ``mirror_p3`` and 2 devices and 3 ports on ``mirror_n3``. ``make check-layout`` on the same build put every branch's centroid on its group's centre (0.000 um apart, against the 0.010 um bound, for P3/B_P3, P3/P4 and P1/P2, and for N3/B_N3), found the ring closed with its implant (SKY130 nsdm and psdm; SG13G2 no psd on the n-well ring, psd on the substrate ring) and on the rail, and found a dummy at both ends of every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - ``mirror_p3`` area (signoff)
     - 2576 um2
     - 8430 um2
   * - ``mirror_p3`` wiring capacitance
     - 525 fF
     - 664 fF
   * - ``mirror_n3`` area
     - 422 um2
     - 725 um2
   * - ``mirror_n3`` wiring capacitance
     - 32 fF
     - 51 fF
