Layout
======

The three matched cells of the core are drawn by one klayout.db script, ``tools/layout.py``, which
holds their placement and matching and nothing else. ``make layout`` writes
``build/layout/CELL.gds`` for each cell, reading the kit's fixed pnp cell from ``$PDK_ROOT`` at
build time, and ``make test`` signs each cell off with its own configuration of kind analog
(``signoff/licurve_pnp.toml``, ``signoff/licurve_rmatch.toml``, ``signoff/licurve_inpair.toml``):
DRC in KLayout and Magic, LVS with netgen, capacitance extraction and one row on a short bench of
the block. The whole-IP runs then simulate the extracted netlists of these cells. No GDS or
extraction output is kept in the repository. The plots ``doc/layout_CELL.png`` are drawn from the
GDS by ``make layout-plots``.

Bipolar array (licurve_pnp)
---------------------------

The cell is 42 units of the kit's fixed sky130_fd_pr__pnp_05v5_W3p40L3p40, abutted on their
6.7 um boundary in 7 columns and 6 rows (46.9 x 40.2 um). The inner 5 by 4 units are the active
devices and the outer ring holds 22 dummies whose emitter, base and collector are all on vss, so LVS
drops them. Q1 takes the centre column, Q3 the two diagonal places beside it, and Q2 the other 16.
The plan is point-symmetric about the array centre, so the centroids of Q1, Q2 and Q3 coincide and
a linear gradient in any direction leaves the 8:1 density ratio unchanged. Every Q1 and Q3 unit
has active units on all four sides.

The unit plan, top row first, with D for a dummy and the device number otherwise:

::

    D D D D D D D
    D 2 2 2 2 2 D
    D 2 3 1 2 2 D
    D 2 2 1 3 2 D
    D 2 2 2 2 2 D
    D D D D D D D

Wiring
~~~~~~

- Each emitter pad drops a 1 um met1 stub with four via1 cuts onto a 0.7 um met2 bus in the
  channel between unit rows. The two lower active rows feed the channel below them and the two
  upper rows the channel above, so the wiring is point-symmetric like the plan.
- Within a channel the e2 track is at the same place for every row, so all 16 Q2 stubs are
  identical. The Q1 stubs are 1 um shorter.
- The buses of each net meet met3 trunks over the left and right dummy columns, where e1, e2 and
  e3 are labelled.
- In every unit the base ring is tied to the collector ring on li1. The collector rings of abutted
  units are merged by tap and li1, and a met1 ring with mcon cuts over the outer collector ring
  carries vss.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Connects
   * - e1
     - met3
     - Q1 emitters (node A of the core)
   * - e2
     - met3
     - Q2 emitters
   * - e3
     - met3
     - Q3 emitters
   * - vss
     - met1
     - bases, collectors, substrate and dummy emitters

The layout is drawn by ``python3 tools/layout.py licurve_pnp`` and
signed off with ``signoff run signoff/licurve_pnp.toml``.

Results
~~~~~~~

The row is judged on the extracted cell (capacitance only), fed by 7 uA into each emitter through
100 MOhm sources. VREF moves 7.6 mV for each mV of delta VBE at tt (schematic, 1 mV source in
series with Q2), which sets the row's limit of 1.000 to 1.020 for delta VBE over VT ln 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delta VBE
     - Over VT ln 8
   * - tt, 27 C
     - 54.51 mV
     - 1.0135
   * - slow_cold, -40 C
     - 42.31 mV
     - 1.0127
   * - fast_hot, 125 C
     - 72.46 mV
     - 1.0157

The cell is 1885.4 um2 and carries 71.2 fF of extracted wiring capacitance. DRC in KLayout and
Magic reports no error, and LVS matches 20 devices and 4 ports.

Failures and hazards
~~~~~~~~~~~~~~~~~~~~

No design failure was met, and the first sign-off run passed. One hazard was handled in the
drawing: abutted kit units leave 0.26 um between their collector tap rings, under the 0.27 um
diffusion spacing. A scratch run without the tap and li1 fill gave 71 difftap.3 errors in KLayout
and diff/tap.3 and li.3 errors in Magic, and left the vss ring's mcon cuts off li1 at the joints.

A scratch extraction with wire resistance (not the signed-off netlist) raised delta VBE by
0.11 mV, to 1.0153 to 1.0172 of VT ln 8. Most of it is the unit's own emitter contact, 23.9 Ohm
from the emitter's met1 to the device in a lone unit, because a Q1 unit carries eight times the
current of a Q2 unit. The drawn wiring adds about 15 uV. At tt this shift raises VREF at code 16 by
about 0.8 mV, which the trim absorbs.

Not run
~~~~~~~

- Mismatch samples of the cell on its own bench. The whole-IP runs simulate this cell's extracted
  netlist (README, Results).
- Wire resistance in the signed-off netlist, which is capacitance only.
- Antenna and density rules, which sign-off does not run for this cell.

Matched resistors (licurve_rmatch)
----------------------------------

The cell is drawn by ``tools/layout.py`` as two arrays of straight res_high_po bars. Every
bar is one unit of the schematic with its own two contact heads, and every series connection is a
met1 strap between heads. Metal lies on the heads only, so no body is covered and every unit sees
the same metal.

Floorplan
~~~~~~~~~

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
~~~~~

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
~~~~~~~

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
~~~~~~~~~~~~

- The first extraction counted 83 long bars of l=50 and three of l=31. The tail test took every
  place from 82 up, so the right-hand dummy was drawn at the tail's length. The two tail places are
  now named, and the extraction counts 84 bars of l=50, two tails and two fillers.
- Magic reports "device missing 1 terminal" for 29 devices. These are exactly the 29 shorted dummies
  (24 at the row ends, the one inside R_D, two in the long array and the two fillers), whose heads
  are both on vss. Netgen drops them.

Not run
~~~~~~~

- Extraction with wire resistance (parasitics rc), so the straps and risers add no resistance to
  the ratio.
- The mismatch run at slow_cold and fast_hot. The row itself runs without mismatch.
- Antenna and density rules. Note also that LVS merges series and parallel resistors, so it
  compares the total size of each string and not the order of its units.

Input pair (licurve_inpair)
---------------------------

The input pair (``licurve_inpair``) is drawn by ``tools/layout.py`` in a cell of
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
~~~~~~~~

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
~~~~~~~~~~~~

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
~~~~~~~

We did not run resistance extraction, antenna or density rules, or a mismatch run on the extracted
cell on its own. The whole-IP runs, the phase margin among them, simulate this cell's extracted
netlist (README, Results), and the top cell's 20 fF on a and b now stands only for the routing
between the cells, which is not drawn.
