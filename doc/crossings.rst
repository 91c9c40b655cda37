Crossings run
=============

The sign-off corners pair slow transistors with high resistance and fast transistors with low
resistance. Before the corners count as closed, every testbench is run once, without mismatch, at
the crossings that the specification's ranges allow. These are slow and cold, slow and hot, fast and
hot and fast and cold at the low supply, slow and cold at the high supply, and each transistor
corner against the opposite resistor corner.

This note was written by ``make crossings`` on commit ``a2b5c30``, from a clean tree. Each run is
one ``signoff sim`` on one core, two runs went at a time, and the whole set took 42.0 minutes. A run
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
     - 16
     - 16
     - 0
     - 0
   * - fast_hot_low_supply
     - 16
     - 16
     - 0
     - 0
   * - ss_low_res
     - 16
     - 16
     - 0
     - 0
   * - ff_high_res
     - 16
     - 16
     - 0
     - 0
   * - slow_hot
     - 16
     - 16
     - 0
     - 0
   * - fast_cold_low_supply
     - 16
     - 16
     - 0
     - 0
   * - slow_cold_high_supply
     - 16
     - 16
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
     - 34.531
     -
     -
   * - dc
     - ``kick_na``
     - 1.8029e-13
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
     - 45.188
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 15.915
     - licurve.tc_range_a_mismatch: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 15.915
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 15.686
     - licurve.tc_range_b_mismatch: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 15.686
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0451
     -
     -
   * - noise, range_b=0
     - ``code``
     - 18
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 332.35
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 18
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 332.52
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -43.704
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 43.704
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 103.83
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 418.28
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 68.176
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 103.83
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 410.09
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 67.267
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 18
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 12.937
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 18
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 11.959
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -3.4531e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 34.531
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.046843
     -
     -
   * - divider
     - ``exponent``
     - 0.93689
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
     - 93.433
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 293.53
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
     - 611.71
     -
     -
   * - headroom
     - ``pullup_mv``
     - 759.26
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
     - 195.1
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1891
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.82512
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0509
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
     - 1.0516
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
     - 83.15
     -
     -
   * - dc
     - ``kick_na``
     - 0.00031286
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
     - 58.136
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 24.785
     - licurve.tc_range_a: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 32.952
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0935
     -
     -
   * - noise, range_b=0
     - ``code``
     - 14
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 391.57
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 14
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 391.67
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -40.085
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 40.085
     - licurve.psrr: at least 40 dB
     - met
   * - psrr
     - ``psrr_10k_db``
     - 40.085
     - crossed.psrr_hot_low_supply: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 94.531
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 1392.9
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 69.115
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 94.389
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 1368
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 69.712
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 14
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 7.6653
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 14
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 5.9323
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -8.315e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 83.15
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.060386
     -
     -
   * - divider
     - ``exponent``
     - 0.98051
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
     - 135.67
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
     - 209.36
     - crossed.feedback_margin: at least 100 mV
     - met
   * - headroom
     - ``feedback_cascode_mv``
     - 119.22
     - crossed.feedback_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``pullup_mv``
     - 158.95
     - crossed.pullup_margin: at least 100 mV
     - met
   * - headroom
     - ``degenerated_mv``
     - 200.83
     - crossed.degenerated_margin: at least 100 mV
     - met
   * - headroom
     - ``divider_cascode_mv``
     - 258.96
     - crossed.divider_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``tail_mv``
     - 58.851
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
     - 1.0564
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
     - 1.0605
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
     - 62.847
     -
     -
   * - dc
     - ``kick_na``
     - 9.0979e-09
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.202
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
     - 63.231
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 19.299
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 19.299
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 19.192
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 19.192
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0998
     -
     -
   * - noise, range_b=0
     - ``code``
     - 12
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 326.26
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 12
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 326.31
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -44.483
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 44.483
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 104.09
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 927.01
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 74.852
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 104.09
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 907.46
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 74.977
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 12
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 6.8673
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 12
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 5.9667
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -6.2847e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 62.847
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.065453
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
     - 301.12
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 379.01
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 506.51
     -
     -
   * - headroom
     - ``feedback_mv``
     - 195.47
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
     - 292.42
     -
     -
   * - headroom
     - ``tail_mv``
     - 129.22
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
     - 1.0314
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
     - 1.0325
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
     - 44.136
     -
     -
   * - dc
     - ``kick_na``
     - 3.0865e-08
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
     - 42.31
     - licurve.trim_span_up: at least 45 mV
     - missed
   * - trim
     - ``tc_a_ppm``
     - 4.215
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 4.215
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 12.243
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 12.243
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0665
     -
     -
   * - noise, range_b=0
     - ``code``
     - 21
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 391.5
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 21
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 391.75
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -43.85
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 43.85
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 101.03
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 563.92
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 79.057
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 100.99
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 550.46
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 78.894
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 21
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 11.485
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 21
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 10.241
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -4.4136e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 44.136
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.044011
     -
     -
   * - divider
     - ``exponent``
     - 0.88324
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
     - 620.66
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
     - 574.03
     -
     -
   * - headroom
     - ``tail_mv``
     - 164.02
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
     - 1.0736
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
     - 1.0749
     -
     -

slow_hot
--------

The case has ss transistors, high resistance and capacitance, 1.71 V and 125 C. Its runs come from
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
     - 1.1883
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 58.237
     -
     -
   * - dc
     - ``kick_na``
     - 0.00014388
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.1997
     -
     -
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
     - 45.188
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 15.915
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 15.686
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0451
     -
     -
   * - noise, range_b=0
     - ``code``
     - 18
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 433.54
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 433.54
     - crossed.noise_slow_hot: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 18
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 434.05
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 434.05
     - crossed.noise_slow_hot: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -41.567
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 41.567
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 100.26
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 923.9
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 78.06
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 100.22
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 905.11
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 78.619
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 18
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 12.741
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 18
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 10.403
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -5.8237e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 58.237
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.046843
     -
     -
   * - divider
     - ``exponent``
     - 0.93689
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.0761
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.0761
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.0586
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.0586
     - licurve.divider_loop: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.3378
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 150.75
     - crossed.output_unit_margin: at least 50 mV
     - met
   * - headroom
     - ``base_cascode_mv``
     - 187.88
     - crossed.base_cascode_margin: at least 50 mV
     - met
   * - headroom
     - ``ic_source_mv``
     - 271.88
     - crossed.ic_source_margin: at least 50 mV
     - met
   * - headroom
     - ``turnaround_mv``
     - 307.46
     - crossed.turnaround_margin: at least 100 mV
     - met
   * - headroom
     - ``feedback_mv``
     - 224.06
     - crossed.feedback_margin: at least 100 mV
     - met
   * - headroom
     - ``feedback_cascode_mv``
     - 295.14
     - crossed.feedback_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``pullup_mv``
     - 406.82
     - crossed.pullup_margin: at least 100 mV
     - met
   * - headroom
     - ``degenerated_mv``
     - 276.01
     - crossed.degenerated_margin: at least 100 mV
     - met
   * - headroom
     - ``divider_cascode_mv``
     - 291.32
     - crossed.divider_cascode_margin: at least 100 mV
     - met
   * - headroom
     - ``tail_mv``
     - 50.654
     - crossed.tail_margin: at least 50 mV
     - met
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1806
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.53745
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0657
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.179
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.53745
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0676
     -
     -

fast_cold_low_supply
--------------------

The case has ff transistors, low resistance and capacitance, 1.71 V and -40 C. Its runs come from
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
     - 1.2041
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 47.446
     -
     -
   * - dc
     - ``kick_na``
     - 5.4992e-13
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
     - 58.136
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 24.785
     - licurve.tc_range_a: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 32.952
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.0935
     -
     -
   * - noise, range_b=0
     - ``code``
     - 14
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 322.89
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 14
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 322.93
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -46.12
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 46.12
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 103.62
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 634.96
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 63.855
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=0
     - ``pm_deg``
     - 63.855
     - crossed.stability_fast_cold: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 103.61
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 623
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 63.241
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``pm_deg``
     - 63.241
     - crossed.stability_fast_cold: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 14
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 7.0349
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 14
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 6.2988
     - licurve.startup: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -4.7446e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 47.446
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.060386
     -
     -
   * - divider
     - ``exponent``
     - 0.98051
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.4431
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.4431
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.4238
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.4238
     - licurve.divider_loop: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.2837
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 107.9
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 265.31
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 364.93
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 460.7
     -
     -
   * - headroom
     - ``feedback_mv``
     - 178.26
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 555.91
     -
     -
   * - headroom
     - ``pullup_mv``
     - 686.65
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 405.31
     -
     -
   * - headroom
     - ``divider_cascode_mv``
     - 405.67
     -
     -
   * - headroom
     - ``tail_mv``
     - 209.81
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1965
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.82333
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0435
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.1957
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.82333
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0443
     -
     -

- trim printed every figure and exited with status 1.

slow_cold_high_supply
---------------------

The case has ss transistors, high resistance and capacitance, 1.89 V and -40 C. Its runs come from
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
     - 1.1972
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 34.966
     -
     -
   * - dc
     - ``kick_na``
     - 1.882e-13
     - licurve.divider_kick: at most 1 nA
     - met
   * - trim
     - ``vref_v``
     - 1.2003
     -
     -
   * - trim
     - ``code``
     - 18
     -
     -
   * - trim
     - ``span_down_mv``
     - 48.673
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 45.625
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 14.235
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 14.008
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -1.052
     -
     -
   * - noise, range_b=0
     - ``code``
     - 18
     -
     -
   * - noise, range_b=0
     - ``vn_10k_nv``
     - 332.65
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - noise, range_b=1
     - ``code``
     - 18
     -
     -
   * - noise, range_b=1
     - ``vn_10k_nv``
     - 332.82
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -44.177
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 44.177
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 104.27
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 437.17
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 70.659
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 104.27
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 428.15
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 69.847
     - licurve.stability: at least 50 deg
     - met
   * - startup, range_b=0
     - ``code``
     - 18
     -
     -
   * - startup, range_b=0
     - ``settle_us``
     - 11.07
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=0
     - ``settle_us``
     - 11.07
     - crossed.startup_slow_cold_high_supply: at most 20 us
     - met
   * - startup, range_b=1
     - ``code``
     - 18
     -
     -
   * - startup, range_b=1
     - ``settle_us``
     - 10.327
     - licurve.startup: at most 20 us
     - met
   * - startup, range_b=1
     - ``settle_us``
     - 10.327
     - crossed.startup_slow_cold_high_supply: at most 20 us
     - met
   * - supply
     - ``idd_avg``
     - -3.4965e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 34.965
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.047293
     -
     -
   * - divider
     - ``exponent``
     - 0.9262
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.4928
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.4928
     - licurve.divider_loop: at most -3 dB
     - met
   * - divloop, range_b=1
     - ``dc_db``
     - -3.4733
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.4733
     - licurve.divider_loop: at most -3 dB
     - met
   * - headroom
     - ``top_v``
     - 1.2694
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 97.629
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 470.34
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 574.14
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 614.2
     -
     -
   * - headroom
     - ``feedback_mv``
     - 181.4
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 788.54
     -
     -
   * - headroom
     - ``pullup_mv``
     - 938.46
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 421.01
     -
     -
   * - headroom
     - ``divider_cascode_mv``
     - 506.91
     -
     -
   * - headroom
     - ``tail_mv``
     - 195.07
     -
     -
   * - falsestate, range_b=0
     - ``vref_v``
     - 1.1895
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=0
     - ``core_a_v``
     - 0.82512
     -
     -
   * - falsestate, range_b=0
     - ``core_ab_mv``
     - 1.0485
     -
     -
   * - falsestate, range_b=1
     - ``vref_v``
     - 1.1889
     - licurve.false_state: 1.15 to 1.25 V
     - met
   * - falsestate, range_b=1
     - ``core_a_v``
     - 0.82512
     -
     -
   * - falsestate, range_b=1
     - ``core_ab_mv``
     - 1.0491
     -
     -
