Design notes
============

These notes keep the decisions and the failures met while sizing Licurve, each with its cause and
its fix. Figures are from schematic runs, either with ``signoff sim`` or with scratch decks of the
same cells and the kit's continuous models, as each section says. A figure that comes from the
circuit of an earlier commit says which.

Curvature correction at tt
--------------------------

Both runs come from ``make curvature`` (``tools/curvature_runs.py``) on the circuit of commit
22c4cc5, schematic, Range A, code 16.

- With the divider, VREF is 1.19997 V at 27 C and the Range A box TC is 0.29 ppm/C.
- With the I_C source (``xmc1``) removed, the divider still running, VREF falls to 1.12763 V and the
  box TC is 413 ppm/C.
- An extra current into the divider's diode in five steps of 40 nA raises I_C from 0.385 to
  0.437 uA, and VREF rises with every step, from 1.19997 to 1.20981 V, so the correction adds to
  TOP.

Divider
-------

The divider is a beta multiplier of nfet_01v8 units of 2/19 um: one diode (xm9) and four degenerated
units (xm10a to xm10d) on R_D of 215 short res_high_po units. Its current is about 3 uA at tt. The
degenerated side carries a native cascode whose gate is the diode's drain. RANGE switches a section
of sixteen stacked units, on in Range A.

Geometry
~~~~~~~~

We ran the divider's ratio I_C / I_core at 27 C and its exponent over 0 to 70 C at five corners for
each candidate. The table holds the scan made with the divider's kick released, on scratch decks of
the whole circuit as it stood then (turnaround units of 10/4 um, the first circuit's amplifier, no
cascode on the degenerated side). Each corner gives the level against tt and the exponent's shift.

.. list-table::
   :header-rows: 1

   * - Unit W/L, K, R_D units
     - Divider at tt
     - slow_cold
     - fast_hot
     - ss, low R
     - ff, high R
   * - 2/19, 2, 120
     - 3.65 uA
     - -10.8%, -0.010
     - +14.9%, +0.016
     - +21.1%, +0.031
     - -15.2%, -0.044
   * - 2/19, 2, 160
     - 1.98 uA
     - -11.1%, -0.053
     - +15.6%, +0.056
     - +21.8%, +0.089
     - -15.2%, -0.101
   * - 1.5/19, 2, 150
     - 3.23 uA
     - -9.8%, -0.008
     - +13.7%, +0.018
     - +22.4%, -0.003
     - -15.9%, -0.041
   * - 2/12, 2, 90
     - 4.03 uA
     - -11.2%, -0.032
     - +15.5%, +0.031
     - +21.5%, +0.058
     - -15.4%, -0.084
   * - 2/8, 2, 70
     - 4.37 uA
     - -11.4%, -0.061
     - +16.1%, +0.063
     - +21.9%, +0.101
     - -15.3%, -0.128
   * - 2/19, 4, 210
     - 3.40 uA
     - -10.7%, -0.039
     - +15.1%, +0.041
     - +22.2%, +0.068
     - -15.7%, -0.086
   * - 2/19, 5, 230
     - 3.45 uA
     - -10.6%, -0.045
     - +15.0%, +0.047
     - +22.3%, +0.078
     - -15.6%, -0.094
   * - 4/19, 2, 70
     - 4.98 uA
     - -12.6%, -0.038
     - +17.3%, +0.029
     - +19.6%, +0.047
     - -14.1%, -0.075
   * - 4/19, 4, 90
     - 8.91 uA
     - -12.1%, -0.015
     - +16.5%, -0.003
     - +18.7%, -0.048
     - -13.9%, -0.031
   * - 6/19, 4, 65
     - 10.95 uA
     - -12.7%, -0.026
     - +17.3%, +0.002
     - +17.9%, +0.006
     - -13.2%, -0.048
   * - 10/19, 4, 40
     - 16.96 uA
     - -12.9%, -0.016
     - +16.9%, -0.010
     - +15.7%, +0.007
     - -11.7%, -0.045

The level stays within the +-25% budget everywhere. The exponent's shift is set by the overdrive:
the exponent rises with the overdrive and flattens near 0.6 to 0.7 V at 27 C, and the resistor
corner moves the overdrive as 1/(beta R_D). Wider units reach that overdrive only at 9 to 17 uA,
which the supply current cannot afford, and longer units at the same current reach it at a lower
overdrive than a short one at the same W/L. We took 2/19 um, the middle of its width and length
bins. K = 2 and 3 spread a little less than K = 4 but the divider's loop gain is then -2.1 and
-2.8 dB. K = 4 gives -3.3 to -3.6 dB, so K = 4.

The divider bench on the final circuit (``tests/cases/divider_law.csv``, made by
``python3 tools/divider_law.py`` on the circuit of commit 22c4cc5) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - I_C / I_core at 27 C
     - Level against tt
     - Exponent
     - Shift
   * - tt
     - 0.0527
     - 
     - 0.952
     - 
   * - slow_cold
     - 0.0468
     - -11.0%
     - 0.937
     - -0.015
   * - fast_hot
     - 0.0609
     - +15.6%
     - 0.974
     - +0.022
   * - ss, low R
     - 0.0655
     - +24.3%
     - 1.019
     - +0.066
   * - ff, high R
     - 0.0440
     - -16.4%
     - 0.883
     - -0.069

The level meets its +-25% budget. The exponent meets +-0.05 at the three locked corners and misses
it with the corners crossed, where the resistor corner moves the overdrive without the transistor
corner to pull it back.

Headroom at 125 C and the level-shifted diode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overdrive that the exponent wants puts din near 1.5 V at 125 C, because the overdrive grows
about as T^1.6. A cascoded feedback into din then needs two devices 100 mV beyond saturation in the
0.2 to 0.3 V that 1.71 V leaves. With the first arrangement (feedback into din, a cascode on the
degenerated side from din) the supply rejection at ff, 125 C and 1.71 V fell to 18 to 23 dB,
because the feedback sat in triode, and the degenerated side sat 20 to 40 mV inside saturation.

Fix: the diode's gate sits above its drain by the drop of xrg (20 long units), which a quarter
turnaround unit (``xmp``) pulls up. The cascoded feedback enters at the drain ``dx``, about 0.3 V
lower. The cascode on the degenerated side (``xmk``) is a native nfet_03v3_nvt with its gate on dx,
because an lvt cascode from din needs more VGS than the diode's threshold leaves. The feedback
cascode has its own bias (``pf``). At ff, 125 C, 1.71 V on the die that needs code 0 every divider
and turnaround device is 119 mV or more beyond saturation (headroom bench). The pull-up is the last
limit: it needs VDD - din of about 0.27 V, which caps the overdrive at about 0.55 V at 27 C.

Divider loop peaking in Range B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider loop bench read -3.45 dB at DC and -2.98 dB near 0.56 MHz at tt in Range B, and
-2.66 dB at fast_hot. In Range A the section's gates load din through the switches and no peak
shows. A capacitor across xrg helped only in part. Fix: 2 pF of MIM from din to ground (``xcg``).
1.5 pF was nearly enough in a scratch run, 0.5 pF was not.

Divider start-up
~~~~~~~~~~~~~~~~

The divider's kick is a copy of the core current switched into the divider diode's drain ``dx``
while a sense of the divider (``xk3``, two turnaround units) is weaker than a core-derived pull-down
(``xk4``). With a 0.3 uA kick into ``din`` the start-up bench gave 48 us at slow_cold and 30 us at
tt: the kick charged about 6 pF of divider gates and xcg, and until the divider ran the amplifier's
sink (biased from the turnaround) was off, so the main loop could not regulate and the core kick
fired again. Fix: a 3.6 uA kick (40/2 um, kept short to load pg little) and a wider switch. The dc
bench prints the kick's current once the divider runs, 17 fA at tt.

A permanent kick spoils the law
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first geometry scans ran with the first circuit's 0.3 uA kick still on in operation. It raised
the divider's current by up to a quarter at low current and lowered its exponent, and the scans
read up to 0.5 of exponent shift wrongly. They were run again with the released kick, which is the
table above.

Turnaround geometry and bin edges
---------------------------------

The turnaround units set the exponent's corner shift almost as much as the divider does. Scratch
decks at R_D of 205 units with the new amplifier gave:

.. list-table::
   :header-rows: 1

   * - Turnaround unit
     - Exponent at tt
     - slow_cold
     - fast_hot
     - ss, low R
     - ff, high R
   * - 10/4 um
     - 0.801
     - -0.011
     - +0.019
     - +0.073
     - -0.078
   * - 20/8 um
     - 0.755
     - -0.026
     - +0.028
     - +0.074
     - -0.085
   * - 20/4 um
     - 0.862
     - -0.010
     - +0.018
     - +0.074
     - -0.075
   * - 10/2 um
     - 0.884
     - +0.021
     - -0.006
     - +0.076
     - -0.076
   * - 10/3 um
     - 0.829
     - +0.000
     - +0.011
     - +0.075
     - -0.078
   * - 15/3 um
     - 0.874
     - +0.003
     - +0.008
     - +0.075
     - -0.075

L = 4 and 8 um sit on the pfet_01v8_lvt length bin edges, and the exponent follows the bin. We took
15/3 um, mid-bin in length and width. The I_C source (``xmc1``) and the pull-up are longer (l=12 and
l=6) for supply rejection; the I_C source runs at the units' current density, and the divider bench
reads the same ratio and exponent as with l=3.

Knob share f
------------

The tap string carries I_C + f a I_core. We centred the circuit for each f (R2, the base, I_C and
the step) and ran the trim search at the five corners at both supplies and over 20 fixed seeds at
each locked corner (scratch decks of the trim search, circuit of commit 22c4cc5, with the seeds
1001 to 1020). Range A box TC after trim, ppm/C:

.. list-table::
   :header-rows: 1

   * - Case
     - f = 0
     - f = 2/5
     - f = 1
   * - tt, 1.71 / 1.89 V
     - 0.9 / 1.0
     - 0.8 / 1.3
     - 0.8 / 1.3
   * - slow_cold, 1.71 / 1.89 V
     - 15.8 / 14.2
     - 31.8 / 30.0
     - 27.0 / 25.3
   * - fast_hot, 1.71 / 1.89 V
     - 24.7 / 26.7
     - 31.9 / 34.4
     - 34.0 / 36.3
   * - ss with low R, 1.71 / 1.89 V
     - 18.1 / 3.1
     - 39.8 / 42.6
     - 56.3 / 59.0
   * - ff with high R, 1.71 / 1.89 V
     - 5.1 / 3.6
     - 33.9 / 32.1
     - 38.9 / 37.2
   * - 20 seeds at tt, worst / mean
     - 44.1 / 18.8
     - 23.7 / 10.6
     - 28.0 / 9.2
   * - 20 seeds at slow_cold, worst / mean
     - 50.6 / 22.2
     - 51.8 / 26.7
     - 55.4 / 31.0
   * - 20 seeds at fast_hot, worst / mean
     - 48.7 / 19.4
     - 58.2 / 37.7
     - 58.5 / 37.4
   * - Trim step, locked corners
     - 3.01 to 3.91 mV
     - 4.69 to 5.00 mV
     - 3.44 to 3.56 mV

Range B follows the same order (f = 0: 4.0 to 35.6 ppm/C at the corners). f = 0 is the only share
that holds the corners, because the divider's level moves by -13% to +19% and only a knob of I_C's
own shape removes that without slope. A PTAT share lowers the spread over mismatch at tt but not
at the outer corners, where the divider's level error dominates. We took f = 0. An earlier round
(circuit before the amplifier's cascodes) gave the same order, and a share of about 0.015 (a 3 um
copy of the core current into TOP) was worse than f = 0 at every outer corner.

Spread of each error shape
~~~~~~~~~~~~~~~~~~~~~~~~~~

Mismatch switched on in one cell at a time, 8 seeds (2001 to 2008) at tt, f = 0, circuit of commit
22c4cc5. The level is VREF at code 16.

.. list-table::
   :header-rows: 1

   * - Cell
     - Level sigma
     - Range A after trim, mean / worst
     - Shape
   * - licurve_mirror
     - 4.29 mV
     - 14.0 / 28.6 ppm/C
     - I_C and its 1/T share (turnaround), PTAT (core units)
   * - licurve_amp
     - 1.00 mV
     - 4.9 / 18.5 ppm/C
     - flat
   * - licurve_inpair
     - 0.94 mV
     - 0.3 / 0.3 ppm/C
     - flat
   * - licurve_rmatch
     - 0.81 mV
     - 2.5 / 12.6 ppm/C
     - PTAT (R1)
   * - licurve_trim
     - 0.56 mV
     - 1.2 / 2.5 ppm/C
     - I_C (steps), PTAT (base)
   * - licurve_pnp
     - 0.28 mV
     - 5.2 / 10.8 ppm/C
     - PTAT, with a slope of its own
   * - licurve_curv
     - 0.28 mV
     - 0.4 / 0.7 ppm/C
     - I_C

With f = 0 the knob grows as T^2.0 (I_C as T^1.9 and the unit's TC), so a PTAT error leaves
3.3 uV/K of slope per mV and a flat error 6.7 uV/K per mV. The turnaround's ratio error in weak
inversion scales as 1/T and is the largest share. Its units are 45 um2 because l=3 holds the
exponent at the locked corners; at 160 um2 (20/8 um) its level sigma was 1.5 mV.

Trim resolution with a steep knob
---------------------------------

Each code moves the trimmed slope by the step times 2.0/T: 19 to 25 uV/K per code at the locked
corners, so the code nearest 1.200 V leaves up to half of that. The slope at exactly 1.200 V,
interpolated between the two codes around it, is the design's own error (scratch decks, circuit of
commit 22c4cc5):

.. list-table::
   :header-rows: 1

   * - Corner
     - Slope at 1.200 V, 1.71 / 1.89 V
     - Slope change per code
   * - tt
     - +0.9 / -1.0 uV/K
     - 21.6 uV/K
   * - slow_cold
     - -17.3 / -19.4 uV/K
     - 19.1 uV/K
   * - fast_hot
     - +20.4 / +19.1 uV/K
     - 25.3 uV/K
   * - ss, low R
     - +10.6 / +9.1 uV/K
     - 27.9 uV/K
   * - ff, high R
     - -11.9 / -13.7 uV/K
     - 17.4 uV/K

Runs with one spread at a time (scratch decks, the circuit of commit ae9a19d) show where the outer
corners' slope comes from: tt transistors with
high resistance -18.3 uV/K, with low resistance +13.4 uV/K, ss with nominal resistance -0.7 uV/K,
ff +4.8 uV/K. The resistor corner moves the divider's overdrive and so its exponent (-0.058 and
+0.044 there), and the transistor corner's own exponent shift is cancelled by R2's width offset
(the 0.35 um unit moves 3% with the poly CD of the transistor corner). At fast_hot the design's
+20 uV/K and half a code of +12 uV/K give the 24.7 ppm/C of the f table.

Attempts on the trimmed slope at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Wide, long divider units at the largest overdrive the 125 C headroom allows, f = 0 (commit
   6fd9470 and the scans above). Range A after trim: 12 to 25 ppm/C at slow_cold, 17 to 19 ppm/C at
   fast_hot, with the first amplifier's drift still in.
2. The level-shifted diode to raise the overdrive to the pull-up's limit, the turnaround moved
   mid-bin, the amplifier's drift removed (commits e349cde to 22c4cc5). The exponent now holds
   within 0.022 at the locked corners, but the resistor corner's own shift (-0.058, +0.044) remains
   and fast_hot reads 24.7 and 26.7 ppm/C.
3. A PTAT share pulled out of TOP (f < 0), so that the knob grows faster than I_C and removes the
   slope that follows the divider's level. A 0.15 uA sink turned slow_cold and fast_hot to +30 and
   -20 uV/K and the crossed corners to -77 and +123 uV/K, because the sink's nfet mirror follows the
   transistor corner while I_C follows the resistor corner. Dropped.

A knob share f > 0 (the f table) and a small one (0.015) were worse at every outer corner. What is
left is a divider whose exponent does not follow the resistor corner at the overdrive that 1.71 V
allows, or a finer code at the middle of the ladder; neither is built, so the row stays on the
pending list with 24.7 ppm/C.

Attempts on the trimmed slope over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Turnaround units from 10/4 to 20/8 um and R1 in two parallel strings of four times the area:
   the mirror's level sigma fell from 3.4 to 1.5 mV, but the turnaround's exponent shift grew and
   the 20-seed run at tt still read 47.7 ppm/C worst (circuit of commit 6fd9470).
2. Cascodes on the amplifier's input pair and a larger tail: the amplifier's flat share fell, and
   the input pair now leaves almost no slope (table above).
3. f = 2/5 and f = 1 (f table): the worst at tt fell to 23.7 and 28.0 ppm/C, but slow_cold and
   fast_hot stayed at 50 to 58 ppm/C, and the corners failed.

Both mismatch rows stay on the pending list with 44.1 to 58.3 ppm/C.

Trim step
---------

With f = 0 the step is R_u I_C and follows the divider's level. The curvature condition fixes
I_C (R_B + R_k), so the step grows only slowly with the units per step: 27 units give 3.01 mV at
slow_cold, which holds the up-span at 45.2 mV, and 3.91 mV at fast_hot. With the corners crossed the
step is 2.81 to 4.23 mV, outside the 3.1 to 4.2 mV budget (pending).

The units per step scale every corner's step alike, so they can move the window but not narrow it.
The budget allows a ratio of 4.2 / 3.1 = 1.35 between the largest and the smallest step. The locked
corners need 3.91 / 3.01 = 1.30, which 28 units would fit (3.12 to 4.05 mV, scaled from the code
tables of the trim bench, not simulated), while the crossed corners need 4.23 / 2.81 = 1.51, which
no unit count fits. With f = 0 the step is the divider's level, and that level's spread over the
crossings is the limit, so the item stays pending with the knob as it is.

Supply rejection
----------------

Supply rejection at ff, 125 C and 1.71 V was 33.6 dB once the turnaround moved to l=3, with din
moving 41 mV per volt of supply. Scratch .ac runs split the paths: the uncascoded pull-up into din,
the uncascoded I_C source into TOP (TOP leaves no room for a cascode on the die that needs code 0
at 125 C), and the degenerated side's drain. Fix: the pull-up at l=6, the I_C source at l=12 and
the native cascode on the degenerated side, which gave 40.5 dB there and 43.7 to 44.4 dB at the
locked corners (psrr bench). The 50 dB design target is not reached.

Output noise
------------

The noise bench trims the die first (code search at 27 C and 1.8 V) and then runs ``.noise`` at the
row's corner, supply and range with that code. At 10 kHz the output noise is mostly MOS noise of
the core loop, multiplied by the gain of about ten from the amplifier's input to VREF, and it grows
with absolute temperature.

First circuit at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench read 454 nV/rtHz at fast_hot with the amplifier's bias at one core unit (3.6 uA of
tail). The input pair led (about 220 nV/rtHz each at VREF, much of it thermal at 10 kHz). A 400/4 um
pair instead of 300/3 um gave only 442 nV/rtHz and cost 6 degrees of phase margin at slow_cold. Fix:
the bias at one and a half units (5.4 uA of tail), which gave 421 nV/rtHz at fast_hot.

Slow transistors at 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~

With the 5.4 uA tail the noise missed 450 nV/rtHz where slow transistors and high resistance meet
125 C: 461.8 to 462.9 nV/rtHz at code 18 over both supplies and ranges (``crossed.noise_slow_hot``).
High resistance lowers the core current and the devices' gm, and the only hot sign-off corner pairs
125 C with fast transistors and low resistance, where the noise is least. The budget below splits
the density at ss, high resistance, 1.71 V, 125 C, code 18 and Range A into the per-device ``.noise``
contributions of the whole IP (scratch deck of the noise bench's circuit, drawn cells extracted).

.. list-table::
   :header-rows: 1

   * - Share
     - 5.4 uA tail
     - 8.1 uA tail
   * - Input pair, thermal
     - 255.6 nV/rtHz (30.6%)
     - 211.7 nV/rtHz (23.9%)
   * - Input pair, flicker
     - 157.7 (11.7%)
     - 156.9 (13.1%)
   * - Amplifier load, tail and second stage
     - 120.5 (6.8%)
     - 101.0 (5.4%)
   * - Core mirror units and cascodes
     - 157.0 (11.6%)
     - 156.9 (13.1%)
   * - Output branch units and cascode
     - 89.6 (3.8%)
     - 89.6 (4.3%)
   * - Turnaround, feedback and I_C source
     - 155.0 (11.3%)
     - 154.6 (12.7%)
   * - Divider
     - 95.2 (4.3%)
     - 95.0 (4.8%)
   * - Q1, Q2, Q3
     - 120.4, 96.6, 13.9 (11.3%)
     - 120.4, 96.6, 13.9 (12.8%)
   * - Matched resistors
     - 115.1 (6.2%)
     - 115.1 (7.0%)
   * - Ladder
     - 73.1 (2.5%)
     - 73.1 (2.8%)
   * - Bias copies, start-up
     - 12.1 (0.1%)
     - 12.0 (0.1%)
   * - Total
     - 461.8
     - 433.5

The pair works in weak inversion, so its thermal noise at the input is n VT sqrt(2q / I) and only
its current lowers it. The fix raises the tail to 8.1 uA with the same core-derived 2.7 uA on
``ibn`` (a tail of nine units on a diode of three), which costs 2.6 uA of supply at tt. Four
attempts led there:

1. The bias copy at 90/4 um (4.05 uA on ``ibn``, 8.1 uA of tail at the old density): 432.2 nV/rtHz,
   but the tail fell to 36 mV beyond saturation at ff, 125 C, 1.71 V (row: 50 mV), because the pair's
   VGS rose by 16 mV, and the phase margin at ff, -40 C, 1.71 V fell from 50.2 to 45.7 degrees.
2. The tail at a third of the density and the zero resistor at l=56: 430.5 nV/rtHz, the tail at
   58.8 mV and 58.9 degrees or more at every corner. The load kept its 20/20 um, so at half the
   tail it ran at 1.5 times the density that balances the second stage, and A - B drifted by
   0.029 mV over 0 to 70 C at tt against 0.007 mV before. The Range A slopes moved with it (slow_cold
   15.9 to 17.3 ppm/C, fast_hot 26.8 to 23.5 ppm/C). Dropped for the drift.
3. The load at 30/20 um, which restores the balance and the slopes (every trimmed TC within
   0.05 ppm/C of the 5.4 uA circuit at tt, slow_cold, fast_hot and both crossed corners): the
   start-up at slow_cold in Range A grew from 10.5 to 19.7 us (row: 20 us). Within the 20 us the
   divider's kick overcharged ``din`` to 1.45 V, the divider came up above its current, and the core
   kick fired once more while the loop recovered.
4. The Miller capacitor at 12 units (21.6 pF) and the zero resistor at l=52, kept. A capacitor of
   9 to 13 units and a resistor of l=48 to 60 trade supply rejection at ff, 125 C, 1.71 V (40.0 to
   40.3 dB) against phase margin (45 to 66 degrees). The start-up at slow_cold does not follow
   either in a simple way (below).

Kept design at every crossing of supply and temperature with tt, ss and ff (R and C as the sign-off
corners pair them), at the code of the trim search, both ranges, drawn cells extracted (scratch
configuration of the noise bench, one run a point):

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 125 C
     - Code
   * - tt, 1.71 and 1.89 V
     - 328.6 to 328.9 (344.4 to 344.7 before)
     - 358.1 to 358.6 (378.3 to 378.7)
     - 413.1 to 414.2 (439.1 to 440.1)
     - 16
   * - ss, R and C high
     - 332.4 to 332.8 (350.3 to 350.7)
     - 368.2 to 368.9 (390.6 to 391.2)
     - 433.5 to 434.8 (461.8 to 462.9)
     - 18
   * - ff, R and C low
     - 322.9 to 323.1 (336.7 to 336.9)
     - 346.4 to 346.8 (364.4 to 364.7)
     - 391.6 to 393.1 (415.1 to 416.6)
     - 14

Every figure is in nV/rtHz, and Range B reads at most 0.5 nV/rtHz above Range A. The same scratch
configuration read, before and after: phase margin 50.2 and 63.2 degrees at the least (ff, -40 C,
1.71 V, Range B), supply rejection at ff, 125 C, 1.71 V 40.0 and 40.1 dB, the tail 61.0 and 58.9 mV
beyond saturation there and 55.0 and 50.7 mV at slow_hot (budget: 50 mV), the supply current at tt
49.1 and 51.7 uA, and start-up at most 11.4 and 11.6 us over ten corners (the locked three,
slow_hot, ff at 125 C and at -40 C at 1.71 V, both crossed resistor corners, sf and fs) in both
ranges.

The mismatch rows were run on both circuits with the same 60 seeds (``signoff sim`` of the trim
bench at the three corners for the 5.4 uA tail, ``.ci/run`` on commit 8a79eb4 for the 8.1 uA tail).
The added devices change the order of the kit's mismatch draws, so each seed gives another die: the
slopes of the same seed correlate by -0.08 to 0.17 between the runs. Range A reads 49.9 and 49.5
ppm/C at the worst, 16.7 and 17.9 ppm/C on average, with 18 and 19 samples over 20 ppm/C. Range B
reads 59.5 and 51.2 ppm/C at the worst, 20.1 and 20.5 ppm/C on average, with 4 and 7 samples over
40 ppm/C. The averages differ by less than their standard error of about 1.5 ppm/C.

Start-up with slow transistors at -40 C above 1.71 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the 8.1 uA tail, ss transistors, high resistance and -40 C, the start-up bench read 23.6, 25.6
and 25.4 us in Range A at 1.80, 1.85 and 1.89 V, code 18 (row
``crossed.startup_slow_cold_high_supply``, ``signoff sim`` on commit 27eef99), and 10.7 to 11.4 us
in Range B. At 1.71 V it read 11.2 us (scratch deck). The start-up row had run only at the locked
corners, where slow_cold sits at 1.71 V, and at code 16.

The bench had read this case short. With the simulator's default tolerance, its maximum step of
50 ns gave 19.5 us at 1.89 V, 25 ns gave 23.8 us, 10 ns 25.4 us and 5 ns 25.5 us (scratch decks).
The bench now runs at 10 ns and at the code of the trim search.

Cause: the divider's kick fed ``din``, the gates of the divider. While the core's kick toggled, the
kick charged ``din`` to 1.86 V. The divider diode then pulled ``dx`` to 0.05 V, which held the
native cascode off, so the divider carried little current, its sense stayed weaker than the
pull-down and the switch stayed closed until 23 us after the start of the ramp. ``din`` then fell
through the level-shift string into its 2 pF, and VREF rang until ``dx`` came up near 35 us.

Budget of the settling after the ramp, Range A, code 18, in us (scratch decks at a 10 ns step: the
core kick's share ends when the kick node last falls, the divider kick's when the switch last opens,
the loop's when VREF last leaves 1%):

.. list-table::
   :header-rows: 1

   * - Supply
     - Core kick
     - Divider kick
     - Loop
     - Total
     - Peak of din
   * - 1.71 V, before / after
     - 7.5 / 5.5
     - 0.2 / 0.1
     - 3.5 / 7.3
     - 11.2 / 12.9
     - 1.02 / 0.90 V
   * - 1.80 V
     - 10.0 / 4.3
     - 2.9 / 0
     - 10.7 / 7.4
     - 23.6 / 11.7
     - 1.77 / 0.90 V
   * - 1.85 V
     - 11.0 / 3.9
     - 3.6 / 0
     - 11.0 / 7.4
     - 25.6 / 11.3
     - 1.83 / 0.90 V
   * - 1.89 V
     - 11.0 / 3.4
     - 3.2 / 0
     - 11.2 / 7.7
     - 25.4 / 11.1
     - 1.87 / 0.92 V

Fix: the kick's switch feeds ``dx``, the divider diode's drain. With the level-shift string between
them, the diode then holds ``din`` near its own VGS at the kick current, a little above its 0.90 V
operating point, and the cascode stays on. On the circuit of commit f382369, ``signoff sim`` read
the divider's kick row at 0.32 pA at fast_hot and the trimmed slopes at fast_hot unchanged at 24.8
and 26.8 ppm/C, and with the planted fault on the kick's pull-down the kick still left 46.5 nA in
the divider at slow_cold.

``make startup-crossings`` on commit f382369, at the code of the trim search, drawn cells extracted:
4.8 to 12.9 us over every crossing of tt, ss and ff with 1.71 and 1.89 V and -40, 27 and 125 C in
both ranges (most at ss, -40 C, 1.71 V, Range A), and 10.3 to 11.7 us at ss, -40 C and 1.80 to 1.89
V. Halving the step to 5 ns moves no figure by more than 0.034 us. With the end codes at slow_cold
(``make startup-codes`` on commit f382369) the settling is 8.5 to 17.2 us, most at code 31 in Range
A, where VREF follows the divider's current most and waits for the divider's own slow settling.

Amplifier offset drift
----------------------

The second stage's sink follows the divider and the tail follows the core, so the first stage's
balance moved with temperature. A - B at code 16, Range A (scratch decks):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 to 125 C, before
     - after
     - 0 to 70 C, before
     - after
   * - tt
     - 0.299 mV
     - 0.064 mV
     - 0.108 mV
     - 0.022 mV
   * - ss, low R
     - 0.623 mV
     - 0.089 mV
     - 0.282 mV
     - 0.039 mV
   * - ff, high R
     - 0.033 mV
     - 0.036 mV
     - 0.003 mV
     - 0.010 mV

The pair's own output conductance (0.24 uS) was ten times the 20/20 um load's, so a load cascode
alone would have removed a tenth. Fix: nfet_01v8_lvt cascodes on the pair's drains, biased by a
replica (``xd1``) stacked on the tail diode, which holds the pair's drains one VGS above ground.
The failures on the way:

- A PMOS cascode on the load sat at its saturation knee at 1.71 V and raised its conductance.
- Cascode gates tied to the load's node did not fit slow_cold's headroom.
- A 24/4 um tail put a pole near 3 MHz in the path from pg through the tail bias and cost 6 to 8
  degrees at fast_hot. The tail is 18/1.2 um.
- The tail at l=1 fell in a bin with negative eta0 at ss (l=1.2).
- With the sink current 40% higher the phase margin fell to 41 degrees, because the zero of the
  nulling resistor moves with the sink's transconductance. Fix: the second-stage device down to
  7.5/3 um and Rz to 46 kOhm.
- A 38/3 um second-stage device held pg at 0.77 V against the start-up kick at slow_cold (7.5/3).
- Removing the drift moved the zero-TC point, and the core was centred again.

Centring
--------

The core is centred at tt, Range A, code 16 on zero slope and zero quadratic term at 35 C with VREF
at 1.200 V, solved with R2, the base and the I_C source's width (scratch Newton on the whole
circuit). R2 is 41 long units and a 31 um tail, the base 136 units and a 1.072 um tail, 27 units a
step, the I_C source 44.16/12 um. The tail units of R2 and the base are shorter units of the same
width, so the level is continuous. ``python3 -m licurve.sizing`` solves R2 at 40.8 units, R_D at
214 units and the base at 136.5 units from the divider's law, beside the built 41.6, 215 and 136.8.

First circuit
-------------

The entries below were met while sizing the first circuit.

Loop unstable with the sink copied from the gate line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first amplifier biased its second-stage sink from the gate line and had a 0.8 pF Miller
capacitor. The loop bench gave a phase margin of -77 degrees. A sink copied from pg closes a positive
loop through the gate line, and its negative conductance put a right-half-plane pole near 300 kHz,
while the 20 pF of mirror gates on pg put the second pole near 600 kHz.

Fix: the sink is biased from the divider turnaround (``ibs``), the Miller capacitor is 16 pF of
MIM units, and a 38 kOhm res_high_po puts the zero on the gate-line pole. The margin is now 54 to
78 degrees over the three corners and both ranges, least at fast_hot.

Start-up pull-up in a bin with negative pclm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weak pull-up of the start-up kick was a pfet_01v8 of w=0.42 l=20. At ss and -40 C that size
falls in a model bin whose pclm comes out negative, and ngspice stops on the model check. The device
is now w=0.55, which lies in a sound bin at every corner.

Start-up oscillating with a kick on the turnaround
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To start the divider sooner, a kick device pulled the turnaround node ``tn`` low. At tt the
start-up bench then never settled: the kick toggled, the divider diode went to 1.7 V and VREF swung
between 1.3 and 1.5 V. The pull on ``tn`` drove the whole divider far above its current and the kick
and the amplifier took turns. Weaker versions (l=8, l=20) settled but were slower than none at
slow_cold. The device was removed.

Start-up slow at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kick on the gate line alone, the start-up bench gave 19.8 to 21.8 us at slow_cold against
the specification's 20 us. Two things were slow. The divider took about 15 us to start, because its
kick current (about 0.3 uA) had to discharge some 19 pF of turnaround gates. After the kick let go,
the first stage then slewed at its tail current into the 16 pF Miller capacitor, because the kick
had pulled ``db`` down through that capacitor along with the gate line.

Fix: the turnaround units shrank from w=40 to w=10 (about 5 pF on ``tn``), and a device driven by
the kick adds tail current to the input pair while the kick is on, so the amplifier slews with the
kick instead of after it. Start-up was then 1.6 to 6.1 us over the corners and ranges, and is 3.3 to
10.3 us with the cascodes added since.

Start-up pull-up gated from TOP
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gating the kick's pull-up from TOP, so that it weakens as the part comes up, left the core at tt in
the state where R2 alone conducts: A at 0.36 V, the pnps off, VREF at 0.77 V and the kick half on.
The start-up bench failed on its end-state check, as it should. The pull-up gate went back to VSS.

Kick not released at -40 C and 1.89 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the kick sensing the core at 1:1, the Range B sweep of the trim bench at tt and 1.89 V rose by
10 mV below -10 C (50 ppm/C). The kick was still partly on at the cold end, and the gate line load
it added put 1.1 mV between the amplifier's inputs. The pull-up is a strong-inversion pfet whose
current grows with the supply and at cold while the core current falls. Fix: the sense device is
2:1, which holds the kick at 36 mV over the whole sweep. Range B at tt and 1.89 V is now 7.2 ppm/C
(scratch deck, code 16).

Trim sweep falling into another solution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In one sample of the mismatch run the Range B sweep read 0.846 V at -27 C and 1.196 V at the points
beside it. The step needed gmin stepping and came back in another solution of the core. The trim
search now writes a - b beside VREF at every point and fails a sweep that leaves the 1.2 V state, so
such a point stops the run instead of setting the box TC.

False state with an adverse offset at cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of the revised circuit stopped on that check: sample 4 at slow_cold read 0.817 V at
-37 C in the Range B sweep, with a - b at -0.16 mV. The point was a converged solution. A sat at
0.574 V, where Q1 and Q2 carry almost nothing at -37 C, so A and B were set by R2 alone and the
amplifier was balanced by its own offset and the R2 mismatch. The kick was on at 1.65 V, but the
amplifier held the gate line against it. Between the kick's release current and about 60% of
nominal at -40 C, nothing in the old start-up told this state from the operating one.

Fix: a conduction sense in the start-up cell compares A with Q3's emitter through an 8:1 lvt pair
on a copy of the start-up current. While A sits more than n VT ln 8 below E3, the sense raises
``nudge``, and a weak sink of about 1 uA on B turns the amplifier's error positive, so the
amplifier itself raises the current until Q1 conducts. In operation E3 - A is 6.6 to 11.3 mV over
the five corners from -40 to 125 C, ``nudge`` stays below 25 mV and the sink leaks at most 17 pA
(scratch sweep of the schematic). The sample that failed now reads 1.2003 V with no point out of
state (trim search of that sample's deck). The false-state bench takes the operating point with A
clamped at 0.57 V and -1 mV at the amplifier input, opens the clamp and reads VREF 200 us later.
Without the sink on B (the planted fault ``no_conduction_sense``) the core stays at 0.80 V at
slow_cold in both ranges with the extracted cells, and with it every corner reaches 1.188 to
1.214 V. The start-up bench at slow_cold reads 9.4 us (Range A) and 11.4 us (Range B).

The first false-state bench started a plain operating point from a ``.nodeset`` at the false
state. It caught the fault on the schematic, but with the extracted cells the solver reached the
1.2 V state from the same nodeset, so the fault went uncaught in CI. A transient after releasing a
clamp asks whether the state holds, not where the solver lands.

A first version drove the kick itself from the sense, with a strong sink on B. It also cleared the
false state, but the kick toggled while the core rose and start-up at slow_cold grew to 19.9 us.

Supply rejection of 34 dB
~~~~~~~~~~~~~~~~~~~~~~~~~

The first output branch had no cascode (TOP left too little headroom, by the first estimate), and
neither had the turnaround's feedback into the divider diode. The psrr bench gave 34 dB at tt and
31.7 dB at fast_hot. Scratch .ac runs split the supply current reaching TOP: the output units
0.09 uA/V, the I_C share 0.2 uA/V, and the divider feedback 0.68 uA/V. The turnaround diode follows
the supply, so both uncascoded drains moved one for one with it.

Fix: one pfet_01v8_lvt cascode for I2 and I_C together, one on the divider feedback, and the
cascode bias device at W/L 1/5 so that the headroom splits between units and cascodes. The tail
devices of the input pair went from w=2 to w=6 because at fast_hot they sat 75 mV inside their
saturation voltage. The psrr bench now gives 48.1 dB at tt, 47.5 dB at slow_cold and 43.5 dB at
fast_hot.

Output cascode in triode at 125 C and 1.71 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The headroom bench (ff, 125 C, 1.71 V, code 0) found the output cascode 124 mV inside its
saturation voltage while the output units had 245 mV to spare. One cascode bias serves every
cascode, and the lvt cascode's VSG falls by 0.3 V from -40 to 125 C while the bias device's falls
by half that, so the split that suited -40 C starved the cascode at 125 C. Widening the cascode did
not help, because its source follows its own VSG down.

Fix: the bias device went to W/L 1/2, and the core and feedback cascodes to w=48, so that each unit
keeps 70 mV or more at -40 C and each cascode is saturated at 125 C. The bench now reads 45 mV on
the cascode, 165 mV on the units and 9.7 mV on the tail. The turnaround then lost its ratio at
125 C, because its diode sat at its VSG while its copies sat near saturation, and Range A at tt rose
to 41 ppm/C. A cascode on the diode side (``xct``) puts the diode at the VSD of its copies.

Zero-TC point moved by the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cascode change moved I_C and so the zero-TC output. After the first cascodes VREF at code 16
was 1.189 V with a flat Range A (11 mV low), and after the diode cascode the flat point was near
1.210 V. R2 sets the CTAT share that lifts it, so we swept R2 and the ladder base with scratch decks
at tt (untrimmed, 0 to 70 C) and chose the pair whose slope is zero once the trim brings VREF to
1.200 V: R2 of 72 long units in each branch and a ladder base of 114 units, which give 1.19917 V and
2.98 ppm/C at code 16. The sizing script's solution for the same constants is 39 long units, so the
script and the circuit still disagree on R2 (see the pending list).

Trimmed slope at slow_cold and at the crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench misses Range A at slow_cold (29.8 ppm/C at 1.71 V, 33.5 ppm/C at 1.89 V) and both
ranges at ss with low resistance and ff with high resistance (78 to 171 ppm/C). Scratch runs at
code 16 show the cause. At slow_cold the divider's ratio to the core current hardly moves (+2%), but
its temperature exponent does: 1.448 against 1.343 at tt (0 to 70 C), and the I_C share of some
0.1 V at TOP turns 0.1 of exponent into about 33 uV/K. At the crossings the divider's level moves
as well, because a self-biased divider sets its current by 1/(beta R_D^2) while the core's follows
1/R1.

First attempt (scratch decks, not kept): the divider's unit device was swept over W of 0.45 to 3 um,
L of 1 to 15 um and R_D of 58 to 232 units, 150 points, each run at tt, slow_cold, fast_hot, ss
with low resistance and ff with high resistance. Each run gives VREF at 0, 35 and 70 C, and the
slope left after a trim to 1.200 V follows from the trim step's own slope. Where the divider is
strong enough to cancel the curvature (exponent near 1.35 at tt), the best spread of that slope over
the five corners was 5.4 mV over 70 C (w=0.7, l=6, 200 units), against about 2.6 mV that 20 ppm/C
would allow everywhere, and the neighbouring sizes fall off a current cliff at ss with low
resistance. Weak dividers spread little but no longer correct the curvature. The present unit
(w=0.45, l=1.9) keeps the best spread over the three locked corners (2.3 mV), so it stays, and the
rows stay on the pending list. A divider whose exponent and ratio do not follow beta times R is
needed; the sweep does not reach one.

Verilog-A model
---------------

The model writes VREF as VBE3 + R_B I2 + R_k(code) I_C, with every parameter taken at the corner
it serves. The model bench runs, in this order, the code search of the trim bench at 27 C, one deck
with the ladder block beside the whole circuit at the trimmed code (Range A and Range B on a 15 C
grid, then Range B on the midway points), and one deck at the corner's temperature for the line
sensitivity, the supply gain at 10 kHz, the output resistance at 1 kHz and the noise from 1 to
100 kHz. The currents come from the ladder's own voltages divided by the ladder block's resistances,
so no current probe is added to the circuit. A fit that misses its own points by more than 0.3 mV
in VREF or 0.5 mV in VBE3 stops the bench.

The largest error against the transistors is 0.12 to 0.13 mV at the three corners, always at
-40 C, and the fit misses its own points by up to 0.13 to 0.15 mV. The error has the shape of a
cubic in T at every corner (the model plot of the datasheet). We attribute it to the VBE3 expansion,
which holds the specification's EG(T) with three constants (VBE3 at t0, eta and the EG offset)
against the kit's pnp, whose EG is constant.

Comparison sweep too slow
~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench swept the parameters on a 5 C grid in both ranges and compared on a 2.5 C
grid, 135 points of the whole circuit. Its sweeps alone took 8 minutes at tt on one core, because
each point of a temperature sweep costs 2 to 4 s with the kit's models. The parameter grid is now
15 C (12 points a range) and the comparison adds only the 11 points midway between them, so the
whole bench takes 2.5 minutes and 11 of the 23 compared points were never fitted.

Noise fit with the output pole divided out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first noise fit treated the whole spectrum as a source behind the output resistance and the
5 pF load, and divided the pole out before fitting white and 1/f noise. At slow_cold the fit then
missed the 100 kHz point by 12.6% and the bench stopped. The output impedance does fall to 0.74 of
its low-frequency value at 100 kHz there, but the noise does not, because much of it near 100 kHz
comes from the upper taps and the mux, which sit after most of the output resistance. The next fit
took the spectrum as seen at VREF, which failed in turn under the planted fault (below).

Planted fault on the model's rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault ``four_output_units`` draws the output branch with four mirror units, as in the core
branches. In a scratch copy with the patch applied, the model bench read code 31 at every corner and
model TC figures of 46.9 and 57.9 ppm/C at tt, 35.7 and 33.4 ppm/C at slow_cold and 162 and 186 ppm/C
at fast_hot (Range A and Range B), while the model still agreed with the transistors within 0.22 mV.
The row ``model_tc_b`` catches it, since ``model_tc_a`` already misses at fast_hot without the
fault.

The first ``.ci/run`` with this fault failed its fault check. Under the patch the noise fit of that
time, white and 1/f noise as seen at VREF, missed the 100 kHz point by 16.6% at tt, and the bench
stopped instead of reading a slope. At code 31 the output resistance is about 330 kOhm, and the
spectrum does roll off with the output pole, while at the trimmed code of the intact circuit it
rises above the pole's roll-off. The fit now holds white and 1/f terms behind the output pole and
an f^2 term behind it twice, and misses no point by more than 2.6% in the intact circuit or under
the fault at the three corners. With the f^2 term behind the pole only once, the model's noise
stayed near 285 nV/rtHz up to 10 MHz at tt, where the transistors fall to 2 nV/rtHz.
