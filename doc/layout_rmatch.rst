Layout of licurve_rmatch
========================

The cell is drawn by ``tools/layout_rmatch.py`` as two arrays of straight res_high_po bars. Every
bar is one unit of the schematic with its own two contact heads, and every series connection is a
met1 strap between heads. Metal lies on the heads only, so no body is covered and every unit sees
the same metal.

Floorplan
---------

The short-unit array holds R1 and R_D in 12 rows of 28 bars of 2.85 x 1.6 um at a 3.33 um pitch.
Each row has a shorted dummy at both ends and 26 active places in the pattern below, where A and B
are the two R1 strings and D is R_D. The right half mirrors the left half.

::

    dummy  D D A D D B D D A D D B D | D B D D A D D B D D A D D  dummy

- Every row holds four units of each R1 string and 18 of R_D, so the mirror gives R1 and R_D one
  centroid across the row, and equal rows give them one centroid along the column. The edge rows
  hold the same share of every string, so they need no dummy row.
- The 216 places hold the 215 units of R_D, so one place next to the centre (row 6, place 13) is a
  shorted dummy. It moves the centroid of R_D by less than 0.02 um.
- Each head carries four met1 tracks (R1a, R1b, R_D and vss). The rows run in alternate directions,
  and a string changes rows on a met2 riser beside the array.

The long-unit array holds R2A and R2B as 84 bars of 0.35 x 50 um at a 0.83 um pitch between two
shorted dummies. The left half alternates R2A and R2B and the right half alternates R2B and R2A, so
both strings have the same centroid. The two 31 um tails are the last places of the right half,
top-aligned with the other bars, and a shorted 14.32 um dummy fills each column below them. The
length-weighted centroids of the two strings then differ by 8 nm.

A p+ substrate tap runs under the short array and is tied to vss, which is the body of every bar.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Connects
   * - a
     - R2A, left of the long array
   * - b
     - R2B and both R1 strings, on one riser on the left
   * - e2
     - far ends of both R1 strings
   * - rd
     - R_D, bottom left of the short array
   * - vss
     - R2A, R2B, R_D, every dummy and the substrate tap

Results
-------

From ``signoff run signoff/licurve_rmatch.toml``, which ends in SIGNOFF PASS. DRC reports no error
in the kit's KLayout deck or in Magic's full rules, and LVS matches 395 devices and 5 ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 13,324 um2 (99.3 x 134.2 um)
   * - Wiring capacitance (parasitics c)
     - 1,258 fF
   * - R2A over R2B less one, tt
     - -0.00014 ppm
   * - R2A over R2B less one, slow_cold
     - -0.00032 ppm
   * - R2A over R2B less one, fast_hot
     - 0.00006 ppm

The row's limit is 108 ppm either way. That is a tenth of the pair's random spread in the kit's
mismatch model (1,080 ppm, one sigma, 300 samples of the same bench at tt on the extracted cell),
because the mismatch runs of the whole IP carry that spread alone.

Failures met
------------

- The first extraction counted 83 long bars of l=50 and three of l=31. The tail test took every
  place from 82 up, so the right-hand dummy was drawn at the tail's length. The two tail places are
  now named, and the extraction counts 84 bars of l=50, two tails and two fillers.
- Magic reports "device missing 1 terminal" for 29 devices. These are exactly the 29 shorted dummies
  (24 at the row ends, the one inside R_D, two in the long array and the two fillers), whose heads
  are both on vss. Netgen drops them.

Not run
-------

- Extraction with wire resistance (parasitics rc), so the straps and risers add no resistance to
  the ratio.
- The mismatch run at slow_cold and fast_hot. The row itself runs without mismatch.
- The whole IP on the extracted cell. ``signoff/licurve.toml`` still simulates the schematic.
- Antenna and density rules. Note also that LVS merges series and parallel resistors, so it
  compares the total size of each string and not the order of its units.
