Design review
=============

The plan was reviewed before design work by working concrete cases through
it at the worst corner, and again later by reading the plan against the
specification. The drawn op-amp, the model and the control logic were
reviewed the same way before they were built (R15 to R23), and the built
filter in a third round (R24 to R31). R32 and R33 were found by runs once the
model and the logic were built, and R34 once the capacitor network was drawn. Each fault below
was shown by a failing case, and the plan was fixed before the circuits were
drawn, or where a run found it, before the part landed. No limit was eased. The last column
names the bench, row or test that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 32 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The DCMFB control node follows the output common mode with a gain of
       +1. Acting on the first-stage nfet loads gives two inversions, so the
       common-mode loop is positive and the outputs latch at a rail.
     - The control node drives an nfet whose current a pfet_01v8_lvt mirror
       adds into both first-stage outputs (one net inversion). A replica
       branch sets the level that C3 and C4 sample.
     - ``loop_wide`` and ``loop_narrow`` fail unless the common-mode return
       ratio at 10 Hz is positive (negative feedback), with the loop broken
       at each op-amp output; ``startup`` at every corner; rows
       ``ota_rail_start`` and ``ota_rail_start_final``, one op-amp started
       with its outputs at 0.3 V and at vdd - 0.3 V in both ranges.
   * - R2
     - serious
     - With the switches frozen, summing nodes and CMFB control nodes see
       only capacitors and off switches, so an ac, dc or .noise deck reads
       its figures at a dead operating point.
     - Bench-only 1 Gohm paths across each integrating capacitor and across
       C1/C2, each in series with the level that the capacitor holds.
     - ``loop_wide``, ``loop_narrow``, ``opamp`` and ``noise`` fail unless the
       outputs lie within 20 mV of vcmo and the summing nodes within 20 mV
       of vcmi; ``pm_mismatch`` applies the check to ten samples.
   * - R3
     - serious
     - At ss, 1.62 V and -40 C two stacked pfet_01v8_lvt diodes of the
       class-AB bias leave no headroom for their sink, and the quiescent
       output current collapses.
     - Stack diodes and floating pfets at 0.05 uA per square, each in its own
       n-well on its source, fed by a plain nfet_01v8_lvt sink.
     - Rows ``opamp_sink`` (sink drain-source voltage of at least 200 mV) and
       ``opamp_output_current`` (half to twice the typical output-stage
       current) at every corner; ``make crossings`` at ss, 1.62 V, 85 C, not
       run yet.
   * - R4
     - serious
     - Records that hold no whole number of tone periods give gain errors
       far above 0.3 dB.
     - 160 settling cycles, then whole tone periods: pass 160 + 128, stop
       160 + 160 in each range.
     - ``tools/measure.py`` refuses such a record
       (``test_partial_tone_period_is_refused`` with 74 samples at fs/128);
       each bench prints its sample count.
   * - R5
     - serious
     - Rounding the exact capacitor ratios to whole units costs 3 dB of
       attenuation at 2.2 fc and moves the gain at 0.25 fc by 0.47 dB.
     - Unit counts from a search over each integrator's scale factor in
       ``model/ladder_caps.py``, which writes the arrays of the netlist.
     - ``caps`` bench with rows ``caps_cutoff``, ``caps_ripple`` and
       ``caps_atten``; ``stop`` at every corner.
   * - R6
     - serious
     - Longer records and ctrl as standard cells push the CI transients past
       what two cores finish in two hours.
     - 160 settling cycles, whole-period records, at most 200 time points a
       clock cycle.
     - Every transient bench prints its time points; ``.ci/run`` prints its
       wall time.
   * - R7
     - minor
     - With a feedback factor near 0.66, 2.5 MHz of GBW and Miller slew at
       tail current over Cc, the half period of 781 ns is too short.
     - GBW of 3 MHz into the worst in-filter load, slew 1.5 V/us.
     - ``opamp`` prints GBW and slew in both ranges, ``loop_wide`` and
       ``loop_narrow`` print the crossover (feedback factor times GBW) of
       each op-amp in each phase. The first cut misses both targets (see
       the README); the filter rows judge the effect on gain, THD and
       attenuation.
   * - R8
     - minor
     - A CMFB that shares 0.714 of its error per period needs 14 periods,
       not 13, and C1 = 0.5 pF is not a whole number of units.
     - C1 = C2 = 3 units and C3 = C4 = 1 unit, 0.75 a period.
     - ``startup``, ``range_step``.
   * - R9
     - minor
     - The capacitor total and the kT/C estimate were understated.
     - 37 to 41 pF budgeted; the noise bench prints the kT/C and op-amp
       parts apart.
     - ``noise``.
   * - R10
     - minor
     - The flow bench printed ``slack``, but the rows read
       ``slack_slow_ns`` and ``slack_fast_ns``.
     - The flow bench prints both names.
     - ``signoff run`` finds every row's figure; ctrl is not built yet and
       is on the pending list.
   * - R11
     - serious
     - Nothing held the cutoff at fs/32. A search that rewards attenuation
       at 2.2 fc can pick integrating capacitors 20 % too large, which moves
       the -3 dB point to 0.83 fc while every row passes.
     - The search keeps the -3 dB point of the drawn counts within 1 % of
       fs/32 and the ripple at or below 0.6 dB.
     - Rows ``caps_cutoff`` and ``caps_ripple``. ``model_wide`` and
       ``model_narrow`` are to hold the drawn counts to the same limits; the
       model is not built yet and is on the pending list.
   * - R12
     - serious
     - The start-up figure counted cycles to a final value, so a filter
       latched at a rail settled at once and passed.
     - ``startup`` measures each op-amp's output common mode against vcmo,
       which only the resistor divider sets, and the bias nodes against
       their values at the end of the record.
     - Rows ``startup`` and ``startup_final`` (at most 10 mV at the end of
       the record).
   * - R13
     - serious
     - ready asserted 64 clocks after reset while start-up may take 128, so a
       receiver could use outputs that are still settling.
     - ready asserts no earlier than 128 filter clocks after reset and 64
       after a range change.
     - ctrl is not built yet; the rule is in the README and the case is on
       the pending list. The start-up bench is to release rst_n at the end
       of the ramp and fail if ready comes before settling.
   * - R14
     - serious
     - A range switch changes both RANGE and clk, in no stated order, and a
       bench that keeps one clock misses the error that a user sees.
     - RANGE rises before the clock speeds up, and the clock slows down
       before RANGE falls.
     - ``range_step`` applies all four steps and measures 64 cycles of the
       clock in force after each.
   * - R15
     - serious
     - Once the op-amp is drawn, every op-amp row simulates its extracted
       netlist, so a circuit fault patched into its schematic alone moves no
       figure. A unit-count slip moves model and transistors alike, so the
       agreement row cannot catch it.
     - Circuit faults go into blocks that stay schematic, or into both the
       op-amp schematic and its layout script. The model fault is aimed at
       ``model_wide`` or ``model_narrow``.
     - ``fault_circuit`` (bias output 3 without its cascode, caught by
       ``bias_pin``). The model fault waits for the model and is on the
       pending list.
   * - R16
     - serious
     - An input pair drawn in the vdd n-well mismatches its schematic,
       whose bulk is ``tail``, and moving the bulk to vdd adds body effect
       where the tail keeps about 0.4 V at ss_cold.
     - The pair and its dummies sit in their own n-well tied to ``tail``,
       with the tail halves in the vdd well on either side.
     - ``lvs`` of ``signoff/ota.toml``; ``opamp_sink`` and ``loop_narrow``
       at ss_cold on the extracted op-amp.
   * - R17
     - serious
     - The extracted netlist renumbers devices and splits fingers, so the
       device probe of ``opamp`` and the inner nets that benches read by
       name are lost.
     - Benches reach the op-amp through net names only. ``opamp`` reads the
       output-stage current from a bench copy of the output nfet, and every
       inner net that a bench reads is labelled in the layout's top cell.
     - ``opamp``, ``loop_wide``, ``loop_narrow``, ``startup``,
       ``range_step`` and ``ota_rail_start`` run on the extracted op-amp at
       every corner.
   * - R18
     - serious
     - Dummy fingers that share a diffusion with a signal finger are not
       shorted, so LVS keeps them and fails, and the kit's KLayout deck
       keeps even shorted dummies.
     - Each dummy has gate, drain and source on one net, each row ends on
       that net's diffusion, and the schematic carries the dummies as the
       same shorted devices.
     - ``lvs`` of ``signoff/ota.toml``; ``make klayout-lvs`` in CI.
   * - R19
     - serious
     - The extracted op-amp lists every finger, which lengthens every
       whole-filter run, and the budget of 105 core-minutes no longer
       holds.
     - Budget restated from measured runs, finger counts at what matching
       needs.
     - ``.ci/run`` prints its wall time; every transient bench prints its
       time points a cycle against the 200-point rows.
   * - R20
     - minor
     - ``ib`` is the pin of a pfet diode to vdd, so a bench that puts
       current into it biases nothing.
     - ``ota_open`` draws 1 uA and 0.25 uA out of ``ib``.
     - ``ota_open`` checks its operating point as ``opamp`` does.
   * - R21
     - minor
     - With the op-amp drawn, the noise command would read the extracted
       op-amp, while the specification names the figure a schematic
       estimate.
     - The noise command reads the op-amp schematic and prints which
       netlist it read. Signoff takes no figure from a command that leaves
       its netlist unread, so the rows stand on the pending list with a
       tool reason.
     - The reason did not hold (R24): ``noise`` lists no cell and is judged
       by signoff.
   * - R22
     - minor
     - A synchroniser that resets to narrow with a wide request present
       changes range two clocks after reset, and a counter that reloads 64
       on every change raises ``ready`` at 66 clocks.
     - A change during the start-up count leaves the larger of the
       remaining count and 64.
     - ``ctrl_bench`` checks ready against 128 clocks with the request high
       and low at reset and with a change during the start-up count.
   * - R23
     - serious
     - The narrow-range phase margin was 60.0 deg at ss_cold and -40 C on
       the schematic, and 55.8 deg with the wiring that extraction can add
       at the op-amp's inner nodes and outputs (``signoff sim`` runs of
       ``loop_narrow`` on 2026-12-23).
     - Floating sources at 1 uA, which halves the impedance at the output
       pfet gates, and a 36 kohm nulling resistor (see the design failures).
       Each floating source is placed beside its output pfet.
     - ``loop_narrow`` at ss_cold on the extracted op-amp.
   * - R24
     - serious
     - The noise rows stood on the pending list under a tool reason that did
       not hold: signoff refused the figure only because the ``noise`` bench
       listed the op-amp cell and then read its schematic. A command bench
       with no cell runs under the corners of the configuration.
     - The ``noise`` bench lists no cell and still reads ``cells/ota.spice``.
       Both noise rows left the pending list, and ``make noise`` runs the
       bench through ``signoff sim``.
     - ``signoff run`` judges ``noise_wide`` at tt; ``noise_corners`` is
       printed at every corner.
   * - R25
     - serious
     - The estimate left out terms as large as those it counted: the sample
       of each op-amp's output noise that the branches reading it take in
       its hold phase, and op-amp 3's direct term on the output sample; it
       also counted the unswitched cc13 and cc31 in the sampled charge.
       Completed, it read 247.0 uVrms at tt on the op-amp of commit
       a1e1459.
     - The hold-phase and direct terms are in ``model/noise_estimate.py``,
       which prints every term; cc13 and cc31 count in the feedback factor
       only. The first-stage loads, 86.5 % of the in-band op-amp noise, went
       from w/l = 2 to 1/2 at the same current, which gives 221.6 uVrms at
       tt (``signoff sim`` of 2026-12-24; three attempts in the design
       failures).
     - ``tests/test_noise_estimate.py`` holds each term to a hand-computed
       case; ``noise_wide`` at tt.
   * - R26
     - serious
     - The model's output limit rests on a DC sweep that no transistor run
       checks.
     - The swing and the limit's shape come from one transient of the
       extracted op-amp as a unity-gain inverter with its in-filter load
       (2 pF + 6 pF a side, CMFB clocked): a staircase of 20 mV stairs,
       each read where the model ends its half period. The swing is the
       largest stair that settles within 1 %, and the model interpolates
       the table of settled against ideal level in place of a hand-set
       order. Stairs stand in for steps from rest, since the model's slew
       term already holds a large step, and in the filter an integrator
       moves in small steps near its peak. ``make thd-sweep`` of commit
       95318c5 put the whole filter's 1 % point at 1.838 V peak
       differential at tt and 1.653 V at ss_cold, and the model puts it at
       1.806 and 1.638 V, within 1.7 %, so the model was not changed further.
       That sweep ran on the op-amp layout before R27; on the layout of
       commit e92fd12 the runs next to each 1 % point (0.95 V input peak at
       tt, 0.85 V at ss_cold) read -41.63 and -43.06 dB against -41.71 and
       -43.13 dB.
     - ``model_wide`` and ``model_narrow`` at every corner, with the
       staircase run; ``doc/thd_sweep.csv`` and the THD curve of the
       datasheet.
   * - R27
     - serious
     - The drawn op-amp's inputs and first-stage outputs carry unequal
       wiring, so supply and input common mode reach the differential output.
     - Both inputs' gate bars lie between the pair's rows, one the other
       turned about the pair's centre. The an and ap bars of the pair and
       the CMFB mirror meet on met3 risers beside the pair, which reach
       their tracks through the nulling resistors' feeds, so neither
       crosses the bias row or the class-AB stacks. vbn runs down the
       centre line, ctrl crosses both tracks, and the mirror's bars have
       equal lengths and swap heights at the centre. The extraction of
       commit a000588 gave inp 20.91 against inn 20.88 fF and an 62.06
       against ap 61.15 fF.
     - ``supply_rejection`` and ``common_rejection`` in
       ``signoff/ota.toml`` (``benches/ota_rejection.sp``) at every
       corner; the README's table of paired-net wiring.
   * - R28
     - serious
     - The crossings record was made on an older circuit.
     - ``make -j8 crossings`` ran again on a clean clone of commit 4844cfe,
       with ``loop_wide``, ``loop_narrow``, ``startup`` and
       ``ota_rail_start`` added. Every row was met at every crossing apart
       from the stretch row on wide-range power; the least margin was the
       narrow-range loop's 57.1 deg at ss_rc_low.
     - ``make crossings``, recorded in the crossings document.
   * - R29
     - serious
     - CI took 4,394 to 6,149 s on 8 cores against its 30-minute aim: the
       kit cells of ``ctrl`` made each time point of the filter cost 3.4
       times as much, and their edge breakpoints added 30 % more points.
     - Every whole-filter bench co-simulates ``rtl/ctrl.sv`` through
       d_cosim (``benches/ctrl_cosim.inc``), with no edge breakpoints, and
       the kit-cell netlist runs in its own bench ``ctrl_cells`` at every
       corner. The power rows read the analog blocks' supply, and the
       datasheet adds the logic's power from ``ctrl_cells``. No bench, row,
       corner or sample was cut. The ``.ci/run`` of commit a9189e2 still
       took 5,677 s on 8 cores: a point of the filter costs nearly as much
       without the logic, since the extracted op-amps list each drawn
       finger as a device (see the design failures), so ``ci_time`` stays
       on the pending list.
     - ``.ci/run`` prints its wall time; ``ctrl_ready_count``,
       ``ctrl_ready_after_settling`` and ``ctrl_change_count`` on the
       co-simulated logic; ``ctrl_cells_reset_count`` and
       ``ctrl_cells_change_count`` on the kit cells; ``tests/test_ctrl_cosim.py``.
   * - R30
     - minor
     - The datasheet's THD and response curves came from an older tree.
     - ``make plots`` remakes them on the final tree, and each image states
       the commit that made it.
     - ``make plots``.
   * - R31
     - minor
     - The pin table did not say that the synchronised range is narrow in
       reset, and ``ctrl_bench`` never asserted reset at the wide clock,
       never changed the range at edges 126 to 129 of the start-up count,
       and never made two changes closer than 30 edges.
     - The pin tables say so, and ``ctrl_bench`` adds the three cases
       (11,511 checks, no failure, in Icarus on 2026-12-24).
     - ``ctrl_bench``.
   * - R32
     - serious
     - Found by a run of the model, not by reading: the drawn counts gave
       0.614 dB of ripple at the ripple edge fc/1.150, against 0.6 dB. The
       capacitor search judged the ripple on a grid over 0 to fs/2 whose
       last point in the band lay at 0.867 fc, where it read 0.589 dB.
     - The ripple band has its own grid ending on its edge, and the search
       keeps 0.02 dB for the op-amps. The new counts (96 units a side, as
       before) give 0.569 dB, a -3 dB point at 0.998 fc and 36.2 dB of
       stopband. Their slowest pole decays by 21.2 cycles, so 160 settling
       cycles leave -65.6 dB of the start transient instead of -72 dB.
     - ``caps`` rows; ``model_ripple_wide`` and ``model_ripple_narrow`` at
       every corner.
   * - R33
     - serious
     - Found by a run: with ``ctrl`` in the top level a time point of the
       whole filter costs about 27 ms instead of 8 ms (a 25-cycle
       ``pass_wide`` run at tt), far above the 3.6 ms of the CI budget, and
       the kit's flip-flops alone lose clock edges at ngspice's default
       truncation-error tolerance.
     - None for the cost: the logic stays in every whole-filter bench, as
       the specification asks, and CI takes more than an hour. A tighter
       ``trtol`` doubles the time points (278 a cycle) and still miscounts
       at ff_hot, so every whole-filter bench keeps the default and adds
       breakpoints 1, 1.5, 2.5 and 3 ns after each clock edge
       (``benches/edge_points.inc``), where the flip-flops switch. Since
       R29 the whole-filter benches co-simulate the logic, and only
       ``ctrl_cells`` carries the breakpoints.
     - ``.ci/run`` prints its wall time; ``startup``, ``pass_wide``,
       ``pass_narrow`` and ``stop`` print ``ready_cycles``, the last three
       also ``range_moves``, and ``range_step`` prints
       ``ready_after_change``, each with its own row.
   * - R34
     - serious
     - Found by a run: the clock bench loaded each phase with the switch
       gates and 50 fF of estimated wiring, but the drawn network alone puts
       111 to 122 fF of wiring on each phase line (174 to 196 fF in its
       first drawing, with a shield plate over the whole bus). With the
       extracted network as its load, ``clkgen_check`` read a slowest edge
       of 3.82 ns at tt and 4.61 ns at ss_cold, against 3 ns.
     - ``clkgen_check`` is loaded by the extracted network itself, with
       its summing nodes at vcmi and its signals at vcmo, and the op-amps'
       CMFB switches and 50 fF of top-level wiring beside it. The shield
       covers the phase bus only where a summing node crosses it, the
       phase lines are 1.5 um apart, and the output stages of ``clkgen``
       are sized for the drawn load.
     - ``clock_edge``, ``clock_delay``, ``clock_gap``, ``clock_power_wide``
       and ``points_clock`` at every corner.
