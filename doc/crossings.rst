Crossings
=========

The CI corners put slow devices with low supply and cold, and fast devices
with high supply and hot. The block benches are also run where the
specification's ranges cross the other way, and where the resistors and
capacitors sit opposite the transistors. These runs are made by
``make -j4 crossings`` and are not part of CI.

Every figure below comes from the schematic, with junction areas and
estimated wire loads. The figures are from the ``make -j4 crossings`` run of
2026-12-23 on commit 820ceee. Every run simulated, and no row was missed
apart from the stretch row on wide-range power. The work tree held
uncommitted changes. Those that enter these benches are the pull-down sizes
in ``cells/clkgen.spice`` (see `Clock pull-down length`_), the output-stage
current read from a bench-side copy of the output nfet in
``benches/opamp.sp``, the crossings target of the ``Makefile`` and the new
``benches/crossings.toml``. The other uncommitted changes, in ``.ci/run``,
``doc/failures.rst``, ``model/noise_estimate.py`` and its test, and a new
``ota_rail_start`` bench with its rows in ``signoff/ladder.toml``, are not
read by these benches.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Configuration and options
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
     - ``signoff/ladder.toml --corner ss_cold --at temp=85``
   * - ff_low
     - ff
     - 1.62 V
     - 85 C
     - low
     - ``signoff/ladder.toml --corner ff_hot --at vdd=1.62``
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - ``signoff/ladder.toml --corner ff_hot --at temp=-40``
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - ``benches/crossings.toml --corner ss_rc_low``
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - ``benches/crossings.toml --corner ff_rc_high``

``benches/crossings.toml`` includes ``signoff/ladder.toml`` and adds the
two corners with the passives opposite the transistors. Each bench and
crossing is its own make target (``crossing/BENCH/CROSSING``), and runs as::

    signoff sim CONFIGURATION OPTIONS BENCH --samples 0 -j 1 --out build/crossings/BENCH_CROSSING

A run that misses a row or gives no figure leaves
``build/crossings/BENCH_CROSSING.failed``, the other runs go on, and the
target fails at the end and lists the marks.

The benches are ``clkgen_check``, ``bias_check``, ``vref_check``, ``opamp``
and ``pass_wide``. Rows that CI judges at the typical corner alone (clock
and filter power) are judged at each crossing here. The ``dc_gain`` row
carries its own temperatures, so where the options do not set the
temperature (ff_low, ss_rc_low, ff_rc_high), ``opamp`` also ran at -40, 27
and 85 C. The tables give the crossing's own temperature.

Clock generator
---------------

Each figure is the worst of both clock rates and both transitions against
its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_low
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Status
   * - clock_gap (ns)
     - at least 5
     - 15.01
     - 9.683
     - 8.432
     - 11.597
     - 12.85
     - met
   * - clock_gap_most (ns)
     - at most 25
     - 15.011
     - 9.69
     - 8.44
     - 11.6
     - 12.865
     - met
   * - clock_delay (ns)
     - 2 to 12
     - 7.232
     - 4.809
     - 4.07
     - 5.728
     - 6.065
     - met
   * - clock_edge (ns)
     - at most 3
     - 1.629
     - 1.217
     - 1.042
     - 1.862
     - 1.517
     - met
   * - clock_power_wide (uW)
     - at most 5
     - 1.271
     - 1.326
     - 1.791
     - 1.142
     - 2.306
     - met
   * - clock_power_narrow (uW)
     - at most 1.5
     - 0.321
     - 0.410
     - 0.448
     - 0.286
     - 0.754
     - met
   * - points_clock (points)
     - at most 200
     - 182
     - 192
     - 199.5
     - 187
     - 194
     - met

The time-point count is the clock bench's tightest row. It reads 199.5 at
ff_cold and 199.25 at tt.

Clock pull-down length
~~~~~~~~~~~~~~~~~~~~~~

A first crossings run on the same commit had the three pull-down nfets of
each phase at l = 0.15 um. There ``clkgen_check`` missed points_clock at
ff_cold with 225.25 points a cycle (221 at 640 kHz), against 192.25 at
ff_hot, and every other row of the bench was met. At ff and -40 C the
l = 0.15 um nfet_01v8 took about twice the Newton iterations of the same
device at 27 C, in the bench and in a lone inverter, while l = 0.18 um did
not. The whole filter showed the same cause, with 188.4 time points a cycle
in ``pass_wide`` at ff_cold against 120.1 after the change. The pull-downs
are now l = 0.18 um with their widths raised in proportion (1.2 and
2.4 um), so that their drive is kept. The figures above are from the run
after the change.

Bias
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_low
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Status
   * - bias_wide (uA)
     - 0.97 to 1.03
     - 1.0002
     - 1.0004
     - 1.0005
     - 1.0001
     - 1.0004
     - met
   * - bias_narrow (uA)
     - 0.2425 to 0.2575
     - 0.25009
     - 0.25014
     - 0.25019
     - 0.25007
     - 0.25016
     - met
   * - bias_settle (us)
     - at most 20
     - 0.703
     - 0.698
     - 0.551
     - 0.559
     - 0.722
     - met
   * - bias_pin (%)
     - at most 1
     - 0.034
     - 0.050
     - 0.075
     - 0.044
     - 0.058
     - met

References
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_low
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Status
   * - vref_vcmo (%)
     - -1 to 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - vref_vcmi (%)
     - -2 to 2
     - 0.0053
     - 0.0042
     - -0.0001
     - -0.0016
     - 0.0067
     - met
   * - vref_settle (us)
     - at most 25
     - 10.83
     - 8.23
     - 8.48
     - 7.18
     - 12.88
     - met
   * - vref_decoupling (pF)
     - at least 8
     - 9.42
     - 9.48
     - 9.81
     - 9.57
     - 9.70
     - met

Op-amp
------

The op-amp block bench prints each figure for the wide and then the narrow
range. The rows judge the DC gain in both ranges, and the sink voltage and
output-stage current in the wide range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_low
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Status
   * - dc_gain_db, wide (dB)
     - at least 60
     - 70.70
     - 64.61
     - 72.13
     - 73.06
     - 67.30
     - met
   * - dc_gain_db, narrow (dB)
     - at least 60
     - 68.00
     - 63.01
     - 68.38
     - 69.34
     - 65.66
     - met
   * - sink_vds_wide_mv (mV)
     - at least 200
     - 837.9
     - 1157.9
     - 1042.6
     - 377.6
     - 1506.1
     - met
   * - out_iq_wide_ua (uA)
     - 1.9 to 7.7
     - 3.344
     - 4.530
     - 4.453
     - 2.271
     - 5.697
     - met
   * - sink_vds_narrow_mv (mV)
     -
     - 983.8
     - 1300.3
     - 1162.6
     - 503.4
     - 1647.5
     -
   * - out_iq_narrow_ua (uA)
     -
     - 1.094
     - 1.690
     - 1.607
     - 0.680
     - 2.247
     -
   * - gbw_wide_mhz (MHz)
     -
     - 2.157
     - 2.299
     - 3.349
     - 2.801
     - 2.602
     -
   * - gbw_narrow_mhz (MHz)
     -
     - 0.540
     - 0.680
     - 0.861
     - 0.722
     - 0.620
     -
   * - slew_wide_v_us (V/us)
     -
     - 0.735
     - 0.986
     - 1.015
     - 0.941
     - 0.805
     -
   * - slew_narrow_v_us (V/us)
     -
     - 0.225
     - 0.291
     - 0.301
     - 0.289
     - 0.239
     -
   * - iq_wide_ua (uA)
     -
     - 20.69
     - 23.20
     - 23.09
     - 18.28
     - 25.88
     -
   * - iq_narrow_ua (uA)
     -
     - 5.84
     - 7.10
     - 6.95
     - 4.92
     - 8.35
     -

At the other temperatures of the ``dc_gain`` row the lowest DC gain was
66.57 dB at ff_low and 27 C, 68.00 dB at ss_rc_low and 85 C, and 67.69 dB
at ff_rc_high and 27 C, all in the narrow range. The lowest DC gain of all
crossings is 63.01 dB, narrow range, at ff, 1.62 V and 85 C.

Whole filter
------------

``pass_wide`` runs the whole filter in the wide range with a 1 Vpp
differential output at 0.25 fc.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_low
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - Status
   * - gain_wide (dB)
     - -1 to 1
     - -0.219
     - -0.225
     - -0.214
     - -0.217
     - -0.223
     - met
   * - thd_wide (dB)
     - at most -50
     - -86.0
     - -84.9
     - -85.8
     - -76.3
     - -80.0
     - met
   * - power_wide (uW)
     - at most 180
     - 106.5
     - 119.2
     - 146.8
     - 95.8
     - 162.4
     - met
   * - power_wide_stretch (uW)
     - at most 100
     - 106.5
     - 119.2
     - 146.8
     - 95.8
     - 162.4
     - missed except at ss_rc_low (stretch)
   * - points_pass (points)
     - at most 200
     - 115.2
     - 119.4
     - 120.1
     - 120.2
     - 121.5
     - met

The stretch row on wide-range power gates nothing and is missed at four of
the five crossings.

After the op-amp was drawn, ``loop_narrow`` at ss_rc_low was run once more on
the extracted op-amp (``signoff sim benches/crossings.toml loop_narrow
--corner ss_rc_low --samples 0``, 2026-12-23). Its least phase margin was
58.2 deg at -40 C against 58.3 deg on the schematic, and its least
common-mode margin 55.8 deg.

