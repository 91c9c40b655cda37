Input pair layout
=================

The input pair (``licurve_inpair``) is drawn by ``tools/layout_inpair.py`` in a cell of
62.65 by 59.45 um. Each device of 300/3 um is split into twelve fingers of 25/3 um, in two rows of
twelve fingers with the pattern ABBAABBAABBA. Neighbouring fingers of one device share their
drain, and an A finger next to a B finger shares the tail. The lower row is the upper row turned by
180 degrees about the cell's centre, which exchanges A and B, da and db, and a and b. Both devices
therefore have their centroid at the centre of the cell, in x and in y, and every wire of one
device has a turned twin on the other. Each row ends in a dummy finger on its own diffusion, with
gate, source and drain on vss, so LVS drops it. A p+ tap ring and a tap strip between the rows
carry vss.

The gates are contacted outside each row, A on the near bus and B on the far one (met1), and the
buses drop to a met2 trunk for a on the left and one for b on the right. Every source and drain
strip carries li1 and met1 along its full width, and three met2 buses across each row collect da,
tail and db. Three met3 straps join the buses of the two rows.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
   * - a, b
     - met2 trunks
   * - da, db, tail
     - met3 straps
   * - vss
     - met1 on the tap ring

Sign-off
--------

``signoff run signoff/licurve_inpair.toml`` passes with no DRC error in KLayout or in Magic's full
rules, an LVS match of 2 devices and 6 ports, 3724.5 um2 and 230 fF of wiring capacitance
(extracted with ``parasitics = "c"``). Net a carries 99 fF of it, the same as b.

The row ``systematic_offset`` is the magnitude of the gate difference that balances the two drain
currents of the extracted cell, with the drains held at 0.55 V and a 2.7 uA tail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Limit
   * - tt
     - 3.3e-6 uV
     - 15 uV
   * - slow_cold
     - 2.6e-6 uV
     - 15 uV
   * - fast_hot
     - 8.6e-6 uV
     - 15 uV

The limit is a tenth of the pair's 0.15 mV mismatch sigma (Design review, case 3), so the drawn
layout adds at most 0.4 ppm/C after the trim. With capacitance alone extracted, the figure only
shows that the two devices were drawn alike. In a scratch copy of the extracted netlist, one
finger of xm1 cut from 25 to 24 um read 133 uV.

Failures met
------------

- The first floorplan had two rows of eight fingers of 37.5 um with only the outer ring as tap,
  and Magic reported ten points in the middle of the rows beyond the 15 um latch-up distance
  (LU.2). We went to fingers of 25 um and added the tap strip between the rows, so no finger is
  more than about 14.4 um from a tap.
- The met2 buses sat at a sixth of the finger width, which put vertices of met2 and met3 off the
  5 nm grid (x.1b in KLayout's deck). The bus spacing is now rounded to 0.1 um and every
  coordinate is snapped to the grid.
- The bench printed its offset in uV with a value near 1e-5, which the sign-off tool took for a
  missing unit prefix. The value is correct for a pair drawn alike, so the bench lists it in
  ``as_printed``.

Not run
-------

We did not run resistance extraction, antenna or density rules, a mismatch run on the extracted
cell, or the amplifier with this cell in place of its schematic. The top cell still holds its
estimate of 20 fF each on a and b, below the 99 fF that this cell alone adds, and the loop's phase
margin has not been rerun with the extracted value.
