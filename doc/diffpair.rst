Input pair
==========

``diffpair`` is a common-centroid NMOS pair, the primitive for N1/N2 of the amplifier's first stage, drawn on both kits from the same Python code. The device cells come from each kit's own generator (Magic's ``sky130::sky130_fd_pr__nfet_01v8_draw`` on SKY130, the SG13_dev ``nmos`` PCell on SG13G2). Everything else is drawn in klayout.db.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - GA, GB
     - gates of N1 and N2
   * - DA, DB
     - drains of N1 and N2
   * - S
     - common source (the tail)
   * - B
     - substrate, on the guard ring

The test cell that ``make`` builds has 8 fingers of 2 um by 0.5 um per device, the primitive's default. That is not N1/N2's present size, which the amplifier's sizes tables give as 19.28/0.5 um in 4 fingers of 4.82 um on SKY130 and 24.6/0.5 um in 4 fingers of 6.15 um on SG13G2. A unit is a two-finger device with its drain in the middle, and the units sit in two rows, ABBA above BAAB. One dummy finger of the same size closes each end of every row, with gate, source and drain on the ring. The units are spaced 0.6 um apart, diffusion to diffusion, and the dummies at the same spacing, so every finger sees the same neighbourhood.

Drains and source run on metal 2 between the rows, and the gates on metal 2 outside them. Net A has the outer drain and gate tracks of the top row and the inner ones of the bottom row, and net B the reverse. The A nets are joined in metal 3 on the left and the B nets on the right. The cell is therefore the same under a half turn with A and B exchanged, and the extracted wiring capacitance of each A net equals that of its B net.

The substrate ring is tap diffusion with its implant, contacts and first metal, 1 um clear of the outermost devices and tracks. On SKY130 a single nsdm shape covers each row, because the generator's own implants leave gaps of 0.35 um between units, under the 0.38 um spacing rule.

Results
-------

Figures from ``signoff run`` of both configurations on 2026-12-24, with ``parasitics = "c"``. DRC and LVS (2 devices and 6 ports) passed. The tools behind them, as signoff's help and its command logs show:

.. list-table::
   :header-rows: 1

   * - Kit
     - DRC
     - LVS
   * - SKY130
     - KLayout ``sky130A_mr.drc`` and Magic's full rules
     - Magic extraction, netgen match
   * - SG13G2
     - KLayout ``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc``
     - Magic extraction, netgen match

The specification names the kit's KLayout LVS on SG13G2. It has not run on this cell; the item is open in the pending list.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - area (um2)
     - 265.4
     - 271.9
   * - wiring capacitance on DA and on DB (fF)
     - 7.19 and 7.19
     - 6.39 and 6.39
   * - wiring capacitance on GA and on GB (fF)
     - 7.99 and 7.99
     - 7.92 and 7.92
   * - wiring capacitance on S (fF)
     - 11.67
     - 8.50

The capacitances are sums of the coupling capacitors of each net in signoff's extracted netlist. The centroid, guard ring and end dummies are checked from the GDS by ``make check-layout`` (see Layout checks).
