Layout checks
=============

Extraction gives only R and C, and LVS drops shorted dummies, so a broken common-centroid pattern, a missing guard ring or missing end dummies would pass sign-off unseen. Three checks of our own therefore read the built GDS. ``make check-layout`` runs them on the built layouts of both kits, ``make test`` runs it before sign-off, and each signoff configuration plants three faults to show that it fails when it should.

How fingers are found
---------------------

The cell is flattened and its connectivity is extracted with KLayout, from poly and diffusion through the contacts and metals to the port labels. A finger is poly over diffusion. Each finger gets its gate net and the nets of the diffusion on either side. Both kits' generators draw vertical gates, and the checks refuse any other orientation rather than misread it.

A primitive names its matched devices by their nets. For ``diffpair`` a finger of N1 has gate GA and DA on one side, a finger of N2 has gate GB and DB, and the ring and dummies are on B. For ``mirror_p3`` a finger of P3 has gate VBP3 and YN on one side, a finger of the bias diode B_P3 has VBP3 on its gate and on a side, and a pair may name the finger ratio that it must show (4 for P3 against B_P3). A finger that fits two devices is an error. Each finger's diffusion island is the polygon that holds its gate, not the first one whose box does, because on SG13G2 the ring is drawn in the same layer and its box holds every finger.

For a capacitor array the centroid check reads MIM units instead. Each unit is a polygon of the MIM layer (capm, MIM), with the nets of its top and bottom plates found through the cell's labels. A terminal is a pair of plate nets, and its centroid is the plate-area weighted mean of its units, which must lie on the array's centre, the middle of the units' extent.

What is checked
---------------

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Check
     - Figure
     - Limit
   * - ``centroid``
     - distance between the gate-area weighted centroids of each matched pair, and the worst pair
     - 0.010 um (two steps of the 5 nm grid); equal finger count and gate area, or the pair's declared ratio
   * - ``centroid``, arrays
     - distance from each terminal's plate-area weighted centroid to the array's centre, and the worst terminal
     - 0.010 um; every declared terminal has its count of units
   * - ``rings``, ring
     - a tap polygon whose hole holds every finger, with the primitive's implant over all of it (psdm or psd on a substrate ring, nsdm on SKY130's n-well ring, and no psd on SG13G2's)
     - closed
   * - ``rings``, contacts
     - farthest distance (square measure) from any part of the ring to a contact, per contact layer (licon and mcon on SKY130, cont on SG13G2)
     - 1.0 um
   * - ``rings``, metal
     - first metal over the whole ring (li as well on SKY130), and the ring on the body net
     - complete
   * - ``rings``, dummies
     - in every row that holds matched fingers, each end finger is tied off (gate and both sides on one net), has the devices' W and L, and sits no farther from its neighbour than the devices sit from each other
     - one 5 nm grid step of slack on the gap
   * - ``ihp_rules``, LU.b
     - greatest distance from N+ Activ outside NWell to a substrate tie (Activ in pSD outside NWell)
     - 20 um
   * - ``ihp_rules``, wide metal
     - smallest space beside a line wider than the rule's width over a parallel run above the rule's length (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR)
     - 0.22, 0.24, 0.6 and 5 um as the SG13G2 layout rules give

Every figure is also compared with a hand calculation in the tests, on small layouts written by ``tests/cases/pair_cases.py`` and ``tests/cases/ihp_rules_cases.py``. Examples: a pair with two units exchanged gives a centroid offset of half the finger pitch, a gap of 2.1 um between ring contacts gives a reach of 1.05 um, and N+ at the far corner of a 12 by 9 um rectangle from a tie gives an LU.b figure of 15 um. Each limit has a case just inside and one just past it, and each worst-of figure is tested with unequal values in both orders.

Results
-------

``make check-layout`` on the layouts built by ``make`` on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - N1 and N2 centroids (um)
     - (6.320, 0.000) and (6.320, 0.000)
     - (6.800, 0.000) and (6.800, 0.000)
   * - centroid offset (um)
     - 0.000
     - 0.000
   * - guard ring outline (um)
     - 15.71 x 16.38, closed, psdm over all
     - 16.32 x 16.26, closed, psd over all
   * - contact reach on the ring (um)
     - licon 0.253, mcon 0.218
     - cont 0.260
   * - end dummies
     - both ends of both rows, on B, 2.0 x 0.5 um, gaps 0.600 um as between units
     - the same
   * - LU.b (um)
     - (not an SG13G2 rule)
     - 5.17
   * - wide-metal spacing
     - (not an SG13G2 rule)
     - one Metal1 line wider than 0.3 um, no space under 0.44 um beside it over a run above 1 um; no wider lines on other metals

The LU.b figure matches a hand figure from the layout: the N+ rows reach 2.60 um from the centre line and the inside of the ring lies at 7.77 um.

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the project before it runs ``make check-layout``. All three failed as intended on both kits in the signoff runs of 2026-12-24 (``faults``, 3 of 3 items passed, in each configuration).

.. list-table::
   :header-rows: 1

   * - Fault
     - What ``make check-layout`` printed
   * - ``guard_ring``: the ring left out
     - no closed guard ring of tap around the 20 fingers
   * - ``end_dummies``: the dummies at the row ends left out
     - the end fingers of both rows (N1 above, N2 below) are not dummies
   * - ``centroid``: the first N1 and N2 units of the top row exchanged
     - centroids differ by 1.235 um on SKY130 and 1.330 um on SG13G2, which is half the unit pitch of 2.47 and 2.66 um

Limitations
-----------

- Only the cells in the Makefile's ``MATCHED`` list get the centroid and ring checks. Today that is ``diffpair``.
- A dummy may be tied to any one net. The check does not insist on the body net.
- The contact reach uses the square measure, not the Euclidean one.
- The wide-metal run is the projection of whole straight edges. A 5 nm jog splits a run in two, so a jogged neighbour can be missed, and a notch inside one polygon counts as a space.
- LU.b ignores PWell blocks and buried layers, which our layouts do not draw.

On the layouts built by ``make`` on 2026-12-25 the same checks passed on the mirror and array test cells of both kits. Every pair of ``mirror_p3`` and ``mirror_n3`` and every terminal of ``caparray_c1`` and ``caparray_pga`` read 0.000 um, both mirrors have a closed ring on their rail and a dummy at both ends of every row, and ``ihp_rules`` passed on every SG13G2 cell. The nearest Metal5 beside a wide line is 0.600 um in ``caparray_c1``, exactly at M5.f, and 0.910 um in ``caparray_pga``. ``doc/mirror.rst`` and ``doc/caparray.rst`` give the figures.
