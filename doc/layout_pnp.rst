Layout of licurve_pnp
=====================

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
------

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

The layout is drawn by ``python3 tools/layout_pnp.py --output build/layout/licurve_pnp.gds`` and
signed off with ``signoff run signoff/licurve_pnp.toml``.

Results
-------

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
--------------------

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
-------

- Mismatch samples of the cell, and any run of the extracted cell inside the top cell.
- Wire resistance in the signed-off netlist, which is capacitance only.
- Antenna and density rules, which sign-off does not run for this cell.
