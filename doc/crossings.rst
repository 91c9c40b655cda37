Crossings run
=============

The sign-off corners pair slow transistors with high resistance and fast transistors with low
resistance. Before the corners count as closed, every testbench is run once, without mismatch, at
the crossings that the specification's ranges allow. These are slow and cold, fast and hot at the
low supply, and each transistor corner against the opposite resistor corner.

This note was written by ``make crossings`` on commit ``2ae3b1a``, from a clean tree. Each run is
one ``signoff sim`` on one core, two runs went at a time, and the whole set took 9.0 minutes. A run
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
     - 13
     - 12
     - 1
     - 1
   * - fast_hot_low_supply
     - 13
     - 4
     - 9
     - 8
   * - ss_low_res
     - 13
     - 4
     - 9
     - 8
   * - ff_high_res
     - 13
     - 4
     - 9
     - 8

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
     - 1.1898
     - licurve.vref_corners: 1.17 to 1.23 V
     - met
   * - dc
     - ``idd_ua``
     - 30.28
     -
     -
   * - dc
     - ``kick_na``
     - 9.3215e-13
     -
     -
   * - trim
     - ``vref_v``
     - 1.2
     - licurve.trimmed_vref: 1.197 to 1.203 V
     - met
   * - trim
     - ``code``
     - 24
     -
     -
   * - trim
     - ``span_down_mv``
     - 37.801
     - licurve.trim_span_down: at least 45 mV
     - missed
   * - trim
     - ``span_up_mv``
     - 35.437
     - licurve.trim_span_up: at least 45 mV
     - missed
   * - trim
     - ``tc_a_ppm``
     - 40.065
     - licurve.tc_range_a: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 45.12
     - licurve.tc_range_b: at most 40 ppm/C
     - missed
   * - trim
     - ``range_step_mv``
     - -2.2782
     -
     -
   * - noise
     - ``vn_10k_nv``
     - 365.25
     - licurve.noise: at most 450 nV/rtHz
     - met
   * - psrr
     - ``vref_db``
     - -43.774
     -
     -
   * - psrr
     - ``input_db``
     - 0
     -
     -
   * - psrr
     - ``psrr_10k_db``
     - 43.774
     - licurve.psrr: at least 40 dB
     - met
   * - loop, range_b=0
     - ``t0_db``
     - 87.209
     -
     -
   * - loop, range_b=0
     - ``f_unity_khz``
     - 282.11
     -
     -
   * - loop, range_b=0
     - ``pm_deg``
     - 50.619
     - licurve.stability: at least 50 deg
     - met
   * - loop, range_b=1
     - ``t0_db``
     - 87.207
     -
     -
   * - loop, range_b=1
     - ``f_unity_khz``
     - 279.08
     -
     -
   * - loop, range_b=1
     - ``pm_deg``
     - 48.95
     - licurve.stability: at least 50 deg
     - missed
   * - startup, range_b=0
     - ``settle_us``
     - 47.529
     - licurve.startup: at most 20 us
     - missed
   * - startup, range_b=1
     - ``settle_us``
     - 40.471
     - licurve.startup: at most 20 us
     - missed
   * - supply
     - ``idd_avg``
     - -3.5712e-05
     -
     -
   * - supply
     - ``idd_ua``
     - 35.712
     -
     -
   * - divider
     - ``ratio_27c``
     - 0.062688
     -
     -
   * - divider
     - ``exponent``
     - 0.66357
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.6174
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.6174
     -
     -
   * - divloop, range_b=1
     - ``dc_db``
     - -3.5804
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.5804
     -
     -
   * - headroom
     -
     - not run
     -
     - failed

- trim printed every figure and exited with status 1.
- loop, range_b=1 printed every figure and exited with status 1.
- startup, range_b=0 printed every figure and exited with status 1.
- startup, range_b=1 printed every figure and exited with status 1.
- headroom failed. It was not run, because no configuration that has slow_cold lists headroom.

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
     -
     - not run
     -
     - failed
   * - trim
     - ``vref_v``
     - 1.1997
     -
     -
   * - trim
     - ``code``
     - 17
     -
     -
   * - trim
     - ``span_down_mv``
     - 49.206
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 46.129
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 1.2809
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 7.3317
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -2.3474
     -
     -
   * - noise
     -
     - not run
     -
     - failed
   * - psrr
     -
     - not run
     -
     - failed
   * - loop, range_b=0
     -
     - not run
     -
     - failed
   * - loop, range_b=1
     -
     - not run
     -
     - failed
   * - startup, range_b=0
     -
     - not run
     -
     - failed
   * - startup, range_b=1
     -
     - not run
     -
     - failed
   * - supply
     -
     - not run
     -
     - failed
   * - divider
     - ``ratio_27c``
     - 0.081629
     -
     -
   * - divider
     - ``exponent``
     - 0.73988
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.2167
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.2167
     -
     -
   * - divloop, range_b=1
     - ``dc_db``
     - -3.1857
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.1857
     -
     -
   * - headroom
     - ``top_v``
     - 1.3458
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 172.06
     - crossed.output_unit_margin: at least 0 mV
     - met
   * - headroom
     - ``base_cascode_mv``
     - 132.52
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 182.89
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 194.8
     -
     -
   * - headroom
     - ``feedback_mv``
     - 177.82
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 185.28
     -
     -
   * - headroom
     - ``pullup_mv``
     - 145.82
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 519.45
     -
     -
   * - headroom
     - ``tail_mv``
     - 9.4036
     - crossed.tail_margin: at least 0 mV
     - met
   * - headroom
     - ``out_cascode_mv``
     - missing
     - crossed.output_cascode_margin: at least 0 mV
     - failed

- dc failed. It was not run, because no configuration that has fast_hot_low_supply lists dc.
- noise failed. It was not run, because no configuration that has fast_hot_low_supply lists noise.
- psrr failed. It was not run, because no configuration that has fast_hot_low_supply lists psrr.
- loop, range_b=0 failed. It was not run, because no configuration that has fast_hot_low_supply lists loop.
- loop, range_b=1 failed. It was not run, because no configuration that has fast_hot_low_supply lists loop.
- startup, range_b=0 failed. It was not run, because no configuration that has fast_hot_low_supply lists startup.
- startup, range_b=1 failed. It was not run, because no configuration that has fast_hot_low_supply lists startup.
- supply failed. It was not run, because no configuration that has fast_hot_low_supply lists supply.
- headroom failed: ``out_cascode_mv not printed``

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
     -
     - not run
     -
     - failed
   * - trim
     - ``vref_v``
     - 1.2008
     -
     -
   * - trim
     - ``code``
     - 15
     -
     -
   * - trim
     - ``span_down_mv``
     - 52.095
     - licurve.trim_span_down: at least 45 mV
     - met
   * - trim
     - ``span_up_mv``
     - 48.837
     - licurve.trim_span_up: at least 45 mV
     - met
   * - trim
     - ``tc_a_ppm``
     - 1.0744
     - licurve.tc_range_a: at most 20 ppm/C
     - met
   * - trim
     - ``tc_a_ppm``
     - 1.0744
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 7.6494
     - licurve.tc_range_b: at most 40 ppm/C
     - met
   * - trim
     - ``tc_b_ppm``
     - 7.6494
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - met
   * - trim
     - ``range_step_mv``
     - -2.3406
     -
     -
   * - noise
     -
     - not run
     -
     - failed
   * - psrr
     -
     - not run
     -
     - failed
   * - loop, range_b=0
     -
     - not run
     -
     - failed
   * - loop, range_b=1
     -
     - not run
     -
     - failed
   * - startup, range_b=0
     -
     - not run
     -
     - failed
   * - startup, range_b=1
     -
     - not run
     -
     - failed
   * - supply
     -
     - not run
     -
     - failed
   * - divider
     - ``ratio_27c``
     - 0.086043
     -
     -
   * - divider
     - ``exponent``
     - 0.78628
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.3109
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.3109
     -
     -
   * - divloop, range_b=1
     - ``dc_db``
     - -3.2783
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.2783
     -
     -
   * - headroom
     - ``top_v``
     - 1.3097
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 132.73
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 300.96
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 378.03
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 541.67
     -
     -
   * - headroom
     - ``feedback_mv``
     - 171.43
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 464.41
     -
     -
   * - headroom
     - ``pullup_mv``
     - 504.76
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 612.16
     -
     -
   * - headroom
     - ``tail_mv``
     - 96.657
     -
     -
   * - headroom
     - ``out_cascode_mv``
     - missing
     -
     - failed

- dc failed. It was not run, because no configuration that has ss_low_res lists dc.
- noise failed. It was not run, because no configuration that has ss_low_res lists noise.
- psrr failed. It was not run, because no configuration that has ss_low_res lists psrr.
- loop, range_b=0 failed. It was not run, because no configuration that has ss_low_res lists loop.
- loop, range_b=1 failed. It was not run, because no configuration that has ss_low_res lists loop.
- startup, range_b=0 failed. It was not run, because no configuration that has ss_low_res lists startup.
- startup, range_b=1 failed. It was not run, because no configuration that has ss_low_res lists startup.
- supply failed. It was not run, because no configuration that has ss_low_res lists supply.
- headroom failed: ``out_cascode_mv not printed``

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
     -
     - not run
     -
     - failed
   * - trim
     - ``vref_v``
     - 1.1989
     -
     -
   * - trim
     - ``code``
     - 26
     -
     -
   * - trim
     - ``span_down_mv``
     - 36.388
     - licurve.trim_span_down: at least 45 mV
     - missed
   * - trim
     - ``span_up_mv``
     - 34.111
     - licurve.trim_span_up: at least 45 mV
     - missed
   * - trim
     - ``tc_a_ppm``
     - 48.464
     - licurve.tc_range_a: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_a_ppm``
     - 48.464
     - crossed.tc_range_a_crossed: at most 20 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 52.501
     - licurve.tc_range_b: at most 40 ppm/C
     - missed
   * - trim
     - ``tc_b_ppm``
     - 52.501
     - crossed.tc_range_b_crossed: at most 40 ppm/C
     - missed
   * - trim
     - ``range_step_mv``
     - -2.2613
     -
     -
   * - noise
     -
     - not run
     -
     - failed
   * - psrr
     -
     - not run
     -
     - failed
   * - loop, range_b=0
     -
     - not run
     -
     - failed
   * - loop, range_b=1
     -
     - not run
     -
     - failed
   * - startup, range_b=0
     -
     - not run
     -
     - failed
   * - startup, range_b=1
     -
     - not run
     -
     - failed
   * - supply
     -
     - not run
     -
     - failed
   * - divider
     - ``ratio_27c``
     - 0.06058
     -
     -
   * - divider
     - ``exponent``
     - 0.59523
     -
     -
   * - divloop, range_b=0
     - ``dc_db``
     - -3.392
     -
     -
   * - divloop, range_b=0
     - ``peak_db``
     - -3.392
     -
     -
   * - divloop, range_b=1
     - ``dc_db``
     - -3.3588
     -
     -
   * - divloop, range_b=1
     - ``peak_db``
     - -3.3588
     -
     -
   * - headroom
     - ``top_v``
     - 1.2656
     -
     -
   * - headroom
     - ``out_unit_mv``
     - 127.15
     -
     -
   * - headroom
     - ``base_cascode_mv``
     - 329.94
     -
     -
   * - headroom
     - ``ic_source_mv``
     - 436.85
     -
     -
   * - headroom
     - ``turnaround_mv``
     - 350.06
     -
     -
   * - headroom
     - ``feedback_mv``
     - 191.63
     -
     -
   * - headroom
     - ``feedback_cascode_mv``
     - 651.02
     -
     -
   * - headroom
     - ``pullup_mv``
     - 744.65
     -
     -
   * - headroom
     - ``degenerated_mv``
     - 977.24
     -
     -
   * - headroom
     - ``tail_mv``
     - 142.64
     -
     -
   * - headroom
     - ``out_cascode_mv``
     - missing
     -
     - failed

- dc failed. It was not run, because no configuration that has ff_high_res lists dc.
- trim printed every figure and exited with status 1.
- noise failed. It was not run, because no configuration that has ff_high_res lists noise.
- psrr failed. It was not run, because no configuration that has ff_high_res lists psrr.
- loop, range_b=0 failed. It was not run, because no configuration that has ff_high_res lists loop.
- loop, range_b=1 failed. It was not run, because no configuration that has ff_high_res lists loop.
- startup, range_b=0 failed. It was not run, because no configuration that has ff_high_res lists startup.
- startup, range_b=1 failed. It was not run, because no configuration that has ff_high_res lists startup.
- supply failed. It was not run, because no configuration that has ff_high_res lists supply.
- headroom failed: ``out_cascode_mv not printed``
