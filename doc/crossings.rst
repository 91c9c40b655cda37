Crossings run
=============

The sign-off corners pair slow transistors with high resistance and fast transistors with low
resistance. Before the corners count as closed, every testbench is run once, without mismatch, at
the crossings that the specification's ranges allow. These are slow and cold, fast and hot at the
low supply, and each transistor corner against the opposite resistor corner.

This note was written by ``make crossings`` on commit ``b31062b``, from a clean tree. Each run is
one ``signoff sim`` on one core, two runs went at a time, and the whole set took 9.2 minutes. A run
fails when it prints no figure line, an unreadable one, or a line without a figure that a row names,
and a bench that no configuration with the case lists fails without being run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Case
     - Runs
     - Read
     - Failed
     - Not run
   * - slow_cold
     - 15
     - 15
     - 0
     - 0
   * - fast_hot_low_supply
     - 15
     - 15
     - 0
     - 0
   * - ss_low_res
     - 15
     - 15
     - 0
     - 0
   * - ff_high_res
     - 15
     - 15
     - 0
     - 0

Limits are the rows of the configurations. A row applies at a case when it names no corners or names
that case, and a row judged at both ends of the supply range is applied at the case's own supply,
which is also where the trim search runs. Rows of a mismatch run are applied to the nominal die. A
figure with no row is shown without a verdict. Note that ``signoff sim`` exits with status 1 when
one of its own rows misses at the forced corner, so a run with status 1 and every figure printed is
read, and its status is listed under the table.

slow_cold
---------

The case has ss transistors, high resistance and capacitance, 1.71 V and -40 C. Its runs come from
``signoff/licurve.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 40 16

   * - Bench
     - Figure
     - Value
     - Limit
     - Verdict
   * - dc
     - ``vref_v``
     - 1.1967
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 32.705
     -
     -
   * - dc
     - ``kick_na``
     - 1.7746e-13
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.1997
     - licurve.trimmed_vref: 1.197 to 1.203 V
     - met
   * - trim
     - ``code``
     - 18
     -
     -
   * - trim
     - ``span_down_mv``
     - 48.206
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 45.19
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 15.898
     - licurve.tc_range_a_mismatch: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 15.898
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 15.678
     - licurve.tc_range_b_mismatch: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 15.678
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0451
     -
     -
   * - noise
     - ``vn_10k_nv``
     - 347.99
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -43.382
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 43.382
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 103.72
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 342.93
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 54.605
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 103.72
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 339.12
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 53.567
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``settle_us``
     - 9.3891
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``settle_us``
     - 11.428
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -3.2705e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 32.705
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.046844
     -
     -
   * - divider
     - ``exponent``
     - 0.93686
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.4915
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.4915
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.4719
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.4719
     - licurve.divider_loop: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.2685
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 93.432
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 293.54
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 395.03
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 614.08
     -
     -
   * - headroom
     - ``feedback_mv``
     - 177.36
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 611.72
     -
     -
   * - headroom
     - ``pullup_mv``
     - 759.27
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 413.29
     -
     -
   * - headroom
     - ``divider_cascode_mv``
     - 334.12
     -
     -
   * - headroom
     - ``tail_mv``
     - 199.93
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.189
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.82512
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0518
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.1884
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.82512
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0525
     -
     -

fast_hot_low_supply
-------------------

The case has ff transistors, low resistance and capacitance, 1.71 V and 125 C. Its runs come from
``signoff/crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 40 16

   * - Bench
     - Figure
     - Value
     - Limit
     - Verdict
   * - dc
     - ``vref_v``
     - 1.2205
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 79.433
     -
     -
   * - dc
     - ``kick_na``
     - 0.00029556
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.2013
     -
     -
   * - trim
     - ``code``
     - 14
     -
     -
   * - trim
     - ``span_down_mv``
     - 62.015
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 58.137
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 24.81
     - licurve.tc_range_a: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 32.962
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0935
     -
     -
   * - noise
     - ``vn_10k_nv``
     - 420.35
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -40.004
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 40.004
     - licurve.psrr: at least 40 dB
     - met
   * - psrr
     - ``psrr_10k_db``
     - 40.004
     - crossed.psrr_hot_low_supply: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 94.57
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 800.77
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 78.618
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 94.429
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 785.41
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 78.671
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``settle_us``
     - 7.7787
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``settle_us``
     - 5.9603
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -7.9433e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 79.433
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.060386
     -
     -
   * - divider
     - ``exponent``
     - 0.98049
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.2794
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.2794
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=0
     - ``peak_db``
     - -3.2794
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.2669
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.2669
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``peak_db``
     - -3.2669
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.3951
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 172.49
     - crossed.output_unit_margin: at least 50 mV
     - met
   * - headroom
     - ``base_cascode_mv``
     - 135.68
     - crossed.base_cascode_margin: at least 50 mV
     - met
   * - headroom
     - ``ic_source_mv``
     - 180.84
     - crossed.ic_source_margin: at least 50 mV
     - met
   * - headroom
     - ``turnaround_mv``
     - 156.46
     - crossed.turnaround_margin: at least 100 mV
     - met
   * - headroom
     - ``feedback_mv``
     - 209.37
     - crossed.feedback_margin: at least 100 mV
     - met
   * - headroom
     - ``feedback_cascode_mv``
     - 119.25
     - crossed.feedback_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``pullup_mv``
     - 158.96
     - crossed.pullup_margin: at least 100 mV
     - met
   * - headroom
     - ``degenerated_mv``
     - 200.8
     - crossed.degenerated_margin: at least 100 mV
     - met
   * - headroom
     - ``divider_cascode_mv``
     - 258.99
     - crossed.divider_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``tail_mv``
     - 61.049
     - crossed.tail_margin: at least 50 mV
     - met
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.2128
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.2128
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.53536
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0566
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.2108
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.2108
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.53536
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0607
     -
     -

- trim printed every figure and exited with status 1.

ss_low_res
----------

The case has ss transistors, low resistance and capacitance, 1.8 V and 27 C. Its runs come from
``signoff/crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 40 16

   * - Bench
     - Figure
     - Value
     - Limit
     - Verdict
   * - dc
     - ``vref_v``
     - 1.2188
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 59.859
     -
     -
   * - dc
     - ``kick_na``
     - 8.8322e-09
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.2019
     -
     -
   * - trim
     - ``code``
     - 12
     -
     -
   * - trim
     - ``span_down_mv``
     - 67.451
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 63.233
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 19.307
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 19.307
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 19.18
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 19.18
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0999
     -
     -
   * - noise
     - ``vn_10k_nv``
     - 353.21
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -44.305
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 44.305
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 104
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 624.39
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 68.296
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 104.01
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 614.59
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 67.813
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``settle_us``
     - 8.0764
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``settle_us``
     - 6.5825
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -5.9859e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 59.859
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.065454
     -
     -
   * - divider
     - ``exponent``
     - 1.0185
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.2431
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.2431
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=0
     - ``peak_db``
     - -3.2431
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.2261
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.2261
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``peak_db``
     - -3.2261
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.3383
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 133.11
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 301.13
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 379.02
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 506.51
     -
     -
   * - headroom
     - ``feedback_mv``
     - 195.46
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 437.68
     -
     -
   * - headroom
     - ``pullup_mv``
     - 543.37
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 311.08
     -
     -
   * - headroom
     - ``divider_cascode_mv``
     - 292.43
     -
     -
   * - headroom
     - ``tail_mv``
     - 132.19
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.2111
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.2111
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.71184
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0322
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.2098
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.2098
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.71184
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0332
     -
     -

ff_high_res
-----------

The case has ff transistors, high resistance and capacitance, 1.8 V and 27 C. Its runs come from
``signoff/crossed.toml``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 40 16

   * - Bench
     - Figure
     - Value
     - Limit
     - Verdict
   * - dc
     - ``vref_v``
     - 1.187
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 41.85
     -
     -
   * - dc
     - ``kick_na``
     - 3.014e-08
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.2011
     -
     -
   * - trim
     - ``code``
     - 21
     -
     -
   * - trim
     - ``span_down_mv``
     - 45.137
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 42.312
     - licurve.trim_span_up: at least 45 mV
     - missed
   * - trim
     - ``tc_a_ppm``
     - 4.1885
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 4.1885
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 12.269
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 12.269
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0665
     -
     -
   * - noise
     - ``vn_10k_nv``
     - 404.33
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -43.542
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 43.542
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 101.02
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 381.83
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 68.914
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 100.98
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 376.21
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 68.164
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``settle_us``
     - 9.581
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``settle_us``
     - 8.6529
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -4.185e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 41.85
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.044011
     -
     -
   * - divider
     - ``exponent``
     - 0.8832
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.3488
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.3488
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=0
     - ``peak_db``
     - -3.3488
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.3314
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.3314
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``peak_db``
     - -3.3314
     - crossed.divider_loop_crossed: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.2845
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 127.59
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 326.94
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 443.74
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 313.16
     -
     -
   * - headroom
     - ``feedback_mv``
     - 210.69
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 620.67
     -
     -
   * - headroom
     - ``pullup_mv``
     - 772.94
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 400.43
     -
     -
   * - headroom
     - ``divider_cascode_mv``
     - 574.04
     -
     -
   * - headroom
     - ``tail_mv``
     - 168.74
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1793
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1793
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.71186
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0734
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.1785
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.1785
     - crossed.false_state_crossed: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.71186
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0747
     -
     -
