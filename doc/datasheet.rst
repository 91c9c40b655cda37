Licurve datasheet
=================

Licurve is a 1.200 V bandgap reference for SKY130 with mobility-based curvature correction. A
Banba core of pnp_05v5 devices sets a PTAT current with a small CTAT share, and a self-biased
divider of wide, long nfet_01v8 units adds a correction current I_C that grows roughly as T^2. The
output is taken from a resistor ladder above a diode-connected pnp (Q3):

    VREF = VBE3(T) + R_B I2(T) + R_k(code) I_C(T)

where I2 = a I_core + I_C flows in the ladder's base R_B and I_C alone flows in the tap string, so
the 5-bit trim scales the correction with the level. The RANGE pin switches one section of the
divider. Range A is flattest from 0 to 70 C, and Range B, which keeps the Range A code, from -40 to
125 C.

Figures below come from three kinds of run, and each table says which:

- transistors, with the three matched cells (licurve_pnp, licurve_rmatch, licurve_inpair) simulated
  from their extracted netlists (capacitance only) and the other cells from their schematics,
  through ``signoff run`` in ``make test``;
- the Verilog-A model (``model/licurve.va``) with the parameters that the model bench fitted at the
  same corner, through ``make model-sweeps``;
- curves of the transistors recorded by ``make datasheet-data``.

Ports
-----

========== ========= ===========================================================================
Port       Direction Description
========== ========= ===========================================================================
vdd        supply    1.71 to 1.89 V
vss        supply    ground and substrate
vref       output    1.200 V after trim, drives a capacitive load of 5 pF, no DC load
range      input     low selects Range A, high selects Range B, CMOS level against vdd
trim0..4   input     binary trim code, trim4 is the MSB, VREF rises with the code, code 16 is the centre
========== ========= ===========================================================================

The inputs are CMOS gates with no pull-up or pull-down, so they must be driven.

Operating conditions
--------------------

=============================== ==================================================
Condition                       Value
=============================== ==================================================
Supply                          1.71 to 1.89 V (1.8 V typical)
Temperature, Range A            0 to 70 C
Temperature, Range B            -40 to 125 C
Load on vref                    5 pF, no DC current
Trim temperature                27 C, Range A
Corners verified                tt (1.8 V, 27 C), slow_cold (ss, resistor and capacitor high, 1.71 V, -40 C), fast_hot (ff, resistor and capacitor low, 1.89 V, 125 C)
=============================== ==================================================

The temperature rows sweep -40 to 125 C at 1.71 and 1.89 V at every corner. The mismatch rows use
20 fixed seeds at each of the three corners. The project's own rows add ss with low and ff with high
resistance at 27 C, ff with low resistance at 125 C and at -40 C at 1.71 V, and ss with high
resistance at 125 C and 1.71 V and at -40 C and 1.89 V.

Performance
-----------

Every row comes from ``.ci/run`` on a clean clone of commit a2b5c30, through its ``signoff run
signoff/licurve.toml`` (the locked rows, the mismatch rows and the model rows) and ``signoff run
signoff/crossed.toml`` (the crossed resistor corners, the headroom, ff at 125 C and at -40 C at 1.71
V, and ss with high resistance at 125 C and at -40 C and 1.89 V). The false-state range adds both
configurations. "Worst" is the figure nearest its limit over every corner, supply and sample that
the row covers.

=============================================== ================= ======================== ====================== ============
Row                                             Limit             Worst figure             Where                  Status
=============================================== ================= ======================== ====================== ============
VREF at code 16, untrimmed, tt                  1.185 to 1.215 V  1.2000 V                 tt                     met
VREF at code 16, untrimmed                      1.170 to 1.230 V  1.1967 to 1.2217 V       three corners          met
Trimmed VREF, mismatch run                      1.197 to 1.203 V  1.1980 to 1.2018 V       60 samples             met
Trim span down                                  45 mV or more     48.2 mV                  slow_cold              met
Trim span up                                    45 mV or more     45.2 mV                  slow_cold              met
Range A box TC, trimmed                         20 ppm/C          26.8 ppm/C               fast_hot, 1.89 V       missed
Range B box TC, Range A code                    40 ppm/C          35.8 ppm/C               fast_hot               met
Range A box TC, trimmed (stretch)               8 ppm/C           0.29 ppm/C               tt                     met
Output noise at 10 kHz, trimmed code            450 nV/rtHz       393 nV/rtHz              fast_hot               met
Output noise at 10 kHz (stretch)                200 nV/rtHz       358 nV/rtHz              tt                     missed
Supply rejection at 10 kHz                      40 dB             43.7 dB                  fast_hot               met
Phase margin, both ranges                       50 deg            67.3 deg                 slow_cold, Range B     met
Start-up after a 10 us supply ramp              20 us             12.9 us                  slow_cold, Range A     met
Supply current                                  60 uA             51.7 uA                  tt                     met
Model against transistors, Range B              1.5 mV            0.130 mV                 fast_hot, -40 C        met
Range A box TC, mismatch run (project)          20 ppm/C          49.5 ppm/C               slow_cold, 19 of 60    missed
Range B box TC, mismatch run (project)          40 ppm/C          51.2 ppm/C               fast_hot, 7 of 60      missed
Range A box TC, crossed corners (project)       20 ppm/C          18.0 ppm/C               ss low R, ff high R    met
Range B box TC, crossed corners (project)       40 ppm/C          16.7 ppm/C               ss low R, ff high R    met
Supply rejection, ff, 125 C, 1.71 V (project)   40 dB             40.1 dB                                         met
Output noise, ss, 125 C (project)               450 nV/rtHz       435 nV/rtHz              1.89 V, Range B        met
Phase margin, ff, -40 C, 1.71 V (project)       50 deg            63.2 deg                 Range B                met
Start-up, ss, -40 C, 1.80 to 1.89 V (project)   20 us             11.7 us                  1.80 V, Range A        met
Divider loop peak, both ranges (project)        -3 dB             -3.23 dB                 six corners            met
Divider kick current (project)                  1 nA              0.3 pA                   fast_hot               met
False state, clamp released (project)           1.15 to 1.25 V    1.178 to 1.214 V         six corners            met
Headroom, die that needs code 0 (project)       50 mV over sat.   50.7 mV (tail)           ss, 125 C, 1.71 V      met
Model Range A box TC (project)                  20 ppm/C          23.9 ppm/C               fast_hot               missed
Model Range B box TC (project)                  40 ppm/C          36.5 ppm/C               fast_hot               met
Model output noise at 10 kHz (project)          450 nV/rtHz       392 nV/rtHz              fast_hot               met
Model supply rejection at 10 kHz (project)      40 dB             43.2 dB                  slow_cold              met
=============================================== ================= ======================== ====================== ============

All rows but the model's are on transistors. The missed rows stand in ``signoff/pending`` with
their causes. The Range A slope at fast_hot follows the divider's exponent, which moves with the
resistor corner there, and the mismatch rows follow the knob's steep exponent, which turns mirror,
R1 and pnp mismatch into slope after the trim (design notes, "Attempts on the trimmed slope").

Trim
----

The trim must be done at 27 C in Range A:

1. Drive RANGE low and the code to 16 (trim4 high, the others low).
2. Measure VREF. The step is close to 3.4 mV a code at 27 C (3.0 to 3.9 mV over the corners).
3. Set the code whose VREF lies nearest 1.200 V. The table below gives the transfer at each corner.
4. Keep the same code in Range B.

The step follows I_C, which grows roughly as T^2. In the model it is 0.62 times its 27 C value at
-40 C and 1.7 times at 125 C at each of the three corners, so a code far from 16 tilts the
temperature curve, and the TC rows are met only at the code that the procedure picks.

Transfer at 27 C in Range A, transistors, from ``make datasheet-data`` (``doc/data/transistor_trim_codes.csv``
names its commit), each corner at its own supply. The code that each corner's search picks is
marked.

====== ============= ============= =============
 Code  tt (V)        slow_cold (V) fast_hot (V)
====== ============= ============= =============
    0  1.1458        1.1454        1.1472
    1  1.1492        1.1485        1.1511
    2  1.1526        1.1515        1.1550
    3  1.1560        1.1545        1.1589
    4  1.1594        1.1575        1.1628
    5  1.1628        1.1605        1.1667
    6  1.1661        1.1635        1.1706
    7  1.1695        1.1665        1.1745
    8  1.1729        1.1695        1.1785
    9  1.1763        1.1726        1.1824
   10  1.1797        1.1756        1.1863
   11  1.1831        1.1786        1.1902
   12  1.1864        1.1816        1.1941
   13  1.1898        1.1846        1.1980
   14  1.1932        1.1876        1.2019 *
   15  1.1966        1.1906        1.2058
   16  1.2000 *      1.1936        1.2097
   17  1.2034        1.1967        1.2136
   18  1.2067        1.1997 *      1.2175
   19  1.2101        1.2027        1.2214
   20  1.2135        1.2057        1.2253
   21  1.2169        1.2087        1.2292
   22  1.2203        1.2117        1.2331
   23  1.2236        1.2147        1.2370
   24  1.2270        1.2177        1.2410
   25  1.2304        1.2208        1.2449
   26  1.2338        1.2238        1.2488
   27  1.2372        1.2268        1.2527
   28  1.2406        1.2298        1.2566
   29  1.2439        1.2328        1.2605
   30  1.2473        1.2358        1.2644
   31  1.2507        1.2388        1.2683
====== ============= ============= =============

Temperature behaviour
---------------------

The curves below are the trim bench's own sweeps on the transistors (5 C steps, each corner at its
own supply, trimmed code), recorded by ``make datasheet-data``. Over 0 to 70 C in Range A VREF moves
by 0.024 mV at tt, 1.3 mV at slow_cold and 2.3 mV at fast_hot. Over -40 to 125 C in Range B it
moves by 0.9, 3.1 and 7.1 mV. The fast_hot curve bends up at the hot end, where the divider's
exponent has moved with the low resistor corner.

.. image:: datasheet_vref_temp.png

.. image:: datasheet_trim.png

Noise and supply rejection
--------------------------

The noise bench (``python3 -m licurve.noise``) trims the die at 27 C and 1.8 V and runs ``.noise`` at
the corner with that code. The transistors' noise at VREF (Range A, corner temperature) reads 247 to
306 nV/rtHz at 100 kHz, and its 1/f part equals the white part near 6 to 8 kHz. The output
resistance of the ladder (about 200 kOhm at code 16) and the 5 pF load roll both noise and ripple
off above about 150 kHz. The density grows with temperature and is highest with slow transistors
and high resistance at 125 C, where it reads 433.5 to 434.8 nV/rtHz at code 18 (crossed
configuration, both supplies and ranges).

Supply rejection (code 16) is 46 to 52 dB at low frequency and 43.7 to 44.4 dB at 10 kHz. It falls
to its least, 24 to 26 dB, near 250 kHz, where the core's loop has lost its gain, and comes back to
44 dB at 100 MHz through the load. A supply that carries ripple near 250 kHz needs a filter ahead
of vdd.

The dashed curves are the model at each corner's trimmed code. From 1 to 100 kHz, where it was
fitted, its noise lies within 1% of the transistors' at the same code and its rejection within
0.9 dB of the code 16 curves.

.. image:: datasheet_noise.png

.. image:: datasheet_psrr.png

Start-up
--------

Each start-up run ramps vdd, RANGE and the code pins from 0 V to their levels in 10 us with every
node discharged, at the code that the trim search picks at 27 C and 1.8 V. VREF settles within 1%
of its operating point 4.8 to 12.9 us after the end of the ramp in both ranges at the three corners,
most at slow_cold in Range A (``make datasheet-data`` on commit f382369, which also drew the curves).
Over every crossing of tt, ss and ff with 1.71 and 1.89 V and -40, 27 and 125 C, and at ss, -40 C
and 1.80 to 1.89 V, it settles in 12.9 us at most (``make startup-crossings`` on commit f382369).

.. image:: datasheet_startup.png

Model
-----

``model/licurve.va`` is one module with the ports of the top cell. It gives VREF against
temperature, supply, range and code, output noise, supply rejection, the output resistance and the
supply current, with continuous-time constructs only. VBE3 comes from the Taylor expansion with
EG(T) = 1.1785 - 9.025e-5 T - 3.05e-7 T^2 V and the T ln T term, R_B and the tap step carry a
quadratic TC, the core share a I_core is PTAT times a quadratic, and the divider's ratio I_C / (a
I_core) is a cubic in T for each range. The code and RANGE inputs switch at half the supply.

The model bench (``python3 -m licurve.model``, bench ``model`` of ``signoff/licurve.toml``) takes
every parameter from runs of the transistors at the same corner: the ladder block alone for R_B and
the tap step against temperature, the whole circuit at its trimmed code in both ranges on a 15 C
grid for VBE3, the core share and I_C, and the whole circuit at the corner's temperature for the
line sensitivity, the supply gain at 10 kHz, the output resistance and the noise from 1 to 100 kHz.
It then compares the model with the transistors across Range B on a 7.5 C grid, 11 of whose 23
points were never fitted.

============ ====== ========================= ============= ============= =========== ==========
Corner       Code   Worst error, Range B      Model TC A    Model TC B    Noise 10k   PSRR 10k
============ ====== ========================= ============= ============= =========== ==========
tt           16     -0.1225 mV at -40 C       2.8 ppm/C     5.4 ppm/C     358 nV      44.4 dB
slow_cold    18     -0.1276 mV at -40 C       18.9 ppm/C    14.9 ppm/C    332 nV      43.2 dB
fast_hot     14     -0.1298 mV at -40 C       23.9 ppm/C    36.5 ppm/C    392 nV      44.2 dB
============ ====== ========================= ============= ============= =========== ==========

.. image:: datasheet_model.png

The model's own TC figures come from 0.1 C sweeps (``make model-sweeps``), and sit a few ppm/C away
from the transistors' because the error of the VBE3 fit (0.12 to 0.13 mV, largest at -40 C) is of
the size of the trimmed curve's own bow.

The fitted cards are committed as ``model/licurve_tt.lib``, ``model/licurve_slow_cold.lib`` and
``model/licurve_fast_hot.lib``. To use one, compile the module with ``make model`` and load it:

.. code-block:: spice

    .include model/licurve_tt.lib
    nref vdd 0 vref range trim0 trim1 trim2 trim3 trim4 licurve_fit
    .control
    pre_osdi build/licurve.osdi
    ...

Outside the band from 1 to 100 kHz, where it was fitted, the model is pessimistic. Its rejection
levels off at about 21 dB, set by a single zero and the output pole, while the transistors' comes
back to 44 dB at 100 MHz. At tt its noise is 10% above the transistors' at 10 Hz, 1.2 times theirs
at 1 MHz and 3.3 times at 10 MHz. It has no start-up, no dropout at low
supply and no mismatch, and its supply sensitivity is the DC slope at the corner's supply.

Area
----

Drawn cells are measured on their GDS (``make layout``). The others are estimated by ``make area``
(``tools/area_estimate.py``). The device area of each cell (channel and junctions, resistor bodies,
MIM plates) is scaled by what the drawn cells came to: 4.63 for resistors (licurve_rmatch), 1.73
for MOS devices (licurve_inpair) and 1.20 for MIM capacitors, which is assumed. Routing between the
cells is not counted.

================= ========== ===========
Cell              Area (um2) Source
================= ========== ===========
licurve_amp       16017      estimated
licurve_curv      4310       estimated
licurve_inpair    3725       drawn
licurve_mirror    7837       estimated
licurve_pnp       1885       drawn
licurve_rmatch    13324      drawn
licurve_startup   501        estimated
licurve_trim      21019      estimated
all cells         68619      sum
================= ========== ===========

With an allowance of a fifth for routing between the cells, the whole block comes to about
0.082 mm2. The ladder and the Miller capacitor of the amplifier take more than half of it.

Layout
------

The three matched cells are drawn (``make layout``) and pass DRC in KLayout and Magic with zero
errors and LVS against their schematics. Their floorplans are described in the layout notes.

.. image:: layout_pnp.png

.. image:: layout_rmatch.png

.. image:: layout_inpair.png
