Design review
=============

The plan was reviewed before design work, by hand calculation from the kit's model equations, and
the fixes are in the architecture. A second reading of the plan added three cases, which were run on
the first circuit and are kept here as P1 to P3. The first circuit was then reviewed by running it
(cases 12 to 25), and the revised plan carries their fixes. The table keeps each failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Rows of the sign-off
tool are named as ``configuration.row``, and a cover that is not built yet, or a row that is still
missed, is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - With a PTAT ladder voltage and a T^n correction, full curvature cancellation puts the
       zero-TC point near 1.15 V, about 160 ppm/C once trimmed to 1.200 V.
     - Serious
     - Banba resistors R2 beside the core pnps add a CTAT share. Level, slope and quadratic term
       are solved with a, R2 and the divider.
     - ``tests/test_sizing.py`` (zero slope at 1.200 V), ``tests/test_vbe.py`` (model against the
       kit sweep within 1 mV), ``licurve.tc_range_a`` and ``licurve.tc_range_b`` at every corner
       and supply. The sizing's R2 differs from the built one (pending).
   * - 2
     - Both ranges expanded about one T0 give one divider ratio, while Range B must keep a, R_T and
       the code. A 5% step reaches 49 ppm/C in Range B.
     - Serious
     - Range B keeps a, R2, R_T and the code, and its switched section is a small tilt sized for
       the -40 to 125 C box.
     - ``licurve.tc_range_b`` at every corner and supply, and the trim bench's ``range_step_mv``.
   * - 3
     - Amplifier offset is constant in temperature, so the trim turns it into slope, about
       30 uV/K per mV. A pair sized for noise alone has 0.9 mV sigma.
     - Serious
     - Input pair of 300/3 um (900 um2 each) and long loads, for 0.15 mV sigma.
     - ``licurve.tc_range_a_mismatch`` and ``licurve.tc_range_b_mismatch`` over 20 samples at tt.
       Range A misses in 2 of 20 samples (pending).
   * - 4
     - With only nfets in the divider, I_C could only leave TOP, which moves the zero-TC point to
       1.257 V and deepens the curvature.
     - Serious
     - A cascoded PMOS turnaround sources I_C into TOP.
     - ``make curvature`` (VREF against divider current, recorded in the design notes) and the tc
       rows.
   * - 5
     - The resistor's body TC and its head without one make the core current grow as T^0.87, so
       the planned exponents misplaced the zero-TC point by up to 50 mV.
     - Serious
     - The sizing models the kit's res_high_po head and body, and keeps the exponents of the
       ladder voltage and the Q3 current apart.
     - ``tests/test_sizing.py`` (a change of tc1 moves the solution) and ``tests/test_kit.py``
       (resistor unit against ngspice).
   * - 6
     - The noise budget left out the noise gain of the divider path, the pnp base-current flicker
       and the current noise into TOP. The target was out of reach.
     - Serious
     - Budget of 330 nV/rtHz with these terms, more current, area for flicker. The 200 nV stretch
       is not expected.
     - ``licurve.noise`` at every corner. The first circuit reads 649 nV/rtHz at tt, led by the
       divider diode's flicker (pending).
   * - 7
     - At 125 C and 1.71 V the output branch needs 0.41 to 0.44 V for two saturated devices, so I2
       droops at the hot end.
     - Serious
     - Budget stated at 125 C, 1.71 V and code 0. Cascode bias resized when the run below failed.
     - ``crossed.output_unit_margin`` and ``crossed.output_cascode_margin`` (headroom bench, ff,
       125 C, 1.71 V, code 0), and the tc rows at 1.71 V.
   * - 8
     - The turnaround diode follows the supply, so an uncascoded divider output moves one for one
       with it. 40 dB needs an Early voltage of 18 V.
     - Serious
     - The divider output nfet is cascoded from the diode's gate. The divider feedback and the
       output branch are cascoded as well.
     - ``licurve.psrr`` at every corner.
   * - 9
     - One fitted eta matches VBE3 within 1.2 mV but misses its quadratic term by 27%.
     - Minor
     - Two fitted constants (eta and an offset on EG's linear term) from a kit sweep at the
       circuit's current.
     - ``tests/test_vbe.py`` on ``tests/cases/vbe3_tt.csv``.
   * - 10
     - pfet_01v8 tap switches are barely on with a 1.2 V source at ss and -40 C.
     - Minor
     - pfet_01v8_lvt switches at minimum length.
     - ``licurve.startup`` at slow_cold, and ``make startup-codes`` (start-up at slow_cold with
       codes 0 and 31, both ranges, outside CI): 8.5 to 17.2 us on commit f382369.
   * - 11
     - The tail of the input pair has no margin at fast_hot.
     - Minor
     - Pair deep in weak inversion (W/L 100), tail devices widened to w=6.
     - ``crossed.tail_margin`` (headroom bench, ff, 125 C, 1.71 V).
   * - P1
     - A start-up bench that measures settling against VREF's own final value passes a core left in
       the state where R2 alone conducts.
     - Serious
     - The start-up and supply benches ramp from discharged nodes, take the final value from the
       operating point at the same corner and range, check the 1.2 V state and fail if the
       transient ends outside 1% of it.
     - ``licurve.startup`` and ``licurve.supply_current``. A start-up variant that settled at
       0.77 V with the pnps off failed this bench (design notes).
   * - P2
     - A trim search that resets the netlist for each code could compare different dies and pass
       by selection.
     - Serious
     - The search reads every tap of the ladder from one operating point, since the mux carries
       no DC current, and fails when VREF through the mux at code 16 differs from its tap by more
       than 1 uV. The trimmed run changes the pin sources with ``alter``, never resets, and fails
       when its VREF differs from the chosen tap by more than 1 uV.
     - ``tests/test_trim_codes.py`` (one op, no reset in the decks), ``tests/test_trim_results.py``
       (VREF away from its tap fails), and every sample of ``licurve.trimmed_vref``.
   * - P3
     - The locked corners pair slow transistors with high resistance. Crossed, the divider's ratio
       moves with beta times R squared and the trim cannot remove its slope.
     - Serious
     - Handled under case 12.
     - ``crossed.tc_range_a_crossed`` and ``crossed.tc_range_b_crossed``.
   * - 12
     - The divider follows 1/(beta R_D^2) and the trim scaled all of R_T * I2, so the divider's spread
       left slope: 30 to 34 ppm/C at slow_cold and 88 to 171 ppm/C with the corners crossed.
     - Serious
     - Divider units of 2/19 um, well away from the narrow-width and bin edges, and the knob carries
       I_C alone (f = 0), chosen from the f table in the design notes. The overdrive sits as high as
       the feedback's headroom at 125 C and 1.71 V allows, which the level-shifted diode raised.
     - ``licurve.tc_range_a``, ``licurve.tc_range_b``, ``crossed.tc_range_a_crossed``,
       ``crossed.tc_range_b_crossed`` and the divider bench at five corners (design notes).
   * - 13
     - The trimmed TC over mismatch fails at the outer corners, up to 53 ppm/C at slow_cold.
     - Serious
     - Turnaround units of 45 um2, R1 with four times the area, a cascoded amplifier input. The
       knob's steep exponent still turns every non-I_C level error into slope (design notes).
     - ``licurve.tc_range_a_mismatch`` and ``licurve.tc_range_b_mismatch`` over 20 samples at tt,
       slow_cold and fast_hot.
   * - 14
     - Supply rejection at ff, 125 C and 1.71 V reads 33.4 dB, with the turnaround near saturation.
     - Serious
     - The divider's feedback enters below din through a level shift, the feedback has its own
       cascode bias, the uncascoded pull-up is a quarter unit, the I_C source is l=12.
     - ``crossed.psrr_hot_low_supply`` and ``licurve.psrr``.
   * - 15
     - The degenerated side is in triode at the hot end, so I_C follows thresholds there.
     - Serious
     - A native cascode from dx holds d10 about 0.3 V under din.
     - ``crossed.degenerated_margin`` and ``crossed.divider_cascode_margin``.
   * - 16
     - The tail margin row was eased to 0 mV and the tail showed 9.7 mV.
     - Serious
     - The row holds 50 mV again, and the tail is 18/1.2 um per unit.
     - ``crossed.tail_margin``.
   * - 17
     - The amplifier's systematic offset drifts with the sink-to-tail ratio, 0.28 mV over 0 to 70 C at
       ss with low resistance.
     - Serious
     - Cascodes on the input pair's drains, biased by a replica stacked on the tail diode. The pair's
       own output conductance carried most of the error, so a load cascode alone would not do.
     - A - B from -40 to 125 C at tt and both crossed corners (design notes), and the tc rows.
   * - 18
     - The sizing never sized the divider: typed-in exponent, R2 of 39 units against 72 built.
     - Serious
     - ``python3 -m licurve.sizing`` takes the divider's law from the divider bench at five corners
       (``tests/cases/divider_law.csv``) and solves R2, R_D and R_B beside the built values.
     - ``tests/test_sizing.py``.
   * - 19
     - A sink biased from the core would put a right-half-plane pole inside the crossover.
     - Serious
     - The sink stays on the turnaround's copy (``ibs``).
     - ``licurve.stability`` in both ranges.
   * - 20
     - A 3 mV step cap gives at most 45.0 mV in 15 steps.
     - Serious
     - The step is sized at the corner where it is smallest. With f = 0 it follows the divider's
       level, so its spread over the corners is wider than 3.1 to 4.2 mV (design notes).
     - ``licurve.trim_span_down`` and ``licurve.trim_span_up``.
   * - 21
     - The divider's loop gain is 0.67 for K = 4 in the square law, and the first circuit peaked at
       0.84 with no bench.
     - Serious
     - K = 4 with the body effect of the degenerated side, and 2 pF on din against a peak above the
       DC gain near 0.6 MHz in Range B.
     - ``licurve.divider_loop`` and ``crossed.divider_loop_crossed``, both ranges.
   * - 22
     - The headroom bench at code 0 tests a nominal die.
     - Minor
     - The bench adds 18 ladder units under the base, which lifts TOP by about the down-span.
     - The ``crossed`` headroom rows at ff, 125 C, 1.71 V.
   * - 23
     - The model's trim step must follow temperature and the correction must be taken at TOP.
     - Minor
     - Not built yet. The Verilog-A model is later work.
     - On the pending list (``model``).
   * - 24
     - Mirror, R1 and pnp mismatch are PTAT, not flat.
     - Minor
     - The spread of each shape was measured cell by cell (design notes) and f chosen on it.
     - ``licurve.tc_range_a_mismatch`` and the mismatch breakdown in the design notes.
   * - 25
     - The README's two commands did not set up a fresh machine.
     - Minor
     - ``make sim`` and ``make test`` install NumPy and pytest first, and the README gives the run
       time of ``make test``.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - N1
     - Output noise at ss, high resistance, 125 C, code 18: 461.8 to 462.9 nV/rtHz, a case no
       sign-off corner ran.
     - Serious
     - Tail at 8.1 uA, load 30/20 um, Miller capacitor 21.6 pF, zero resistor l=52.
     - ``crossed.noise_slow_hot``, ``crossed.stability_fast_cold``.
   * - S1
     - Start-up at ss, -40 C, 1.80 to 1.89 V, Range A: the divider's kick charges din to 1.86 V and
       stays on; 25.6 us.
     - Serious
     - The kick feeds dx, so the divider diode holds din.
     - ``crossed.startup_slow_cold_high_supply``, ``make startup-crossings``.
