Design failures
===============

Each failure below was met while the first-cut circuits and benches were
brought up. Every figure is from the schematic, with junction areas and
estimated wire loads, and comes from a ``signoff sim`` run of the named bench
on 2026-12-23, at the typical corner unless another corner is named. The
ff_hot offsets in the mismatch section come from the ``.ci/run`` of commit
d2c8f9d.

Mirror mismatch from narrow fingers
-----------------------------------

The first op-amp bias copied currents between devices of unequal finger
width (1 um against 6 um). Narrow-width effects made the copied currents
differ from the drawn ratio. Every mirror and translinear loop now uses
equal finger widths and sets its ratio by the number of fingers.

Bias current sourced instead of sunk
------------------------------------

An early op-amp bench drove the ``ib`` pin in the wrong direction. The bias
block sinks current from that pin through the op-amp's pfet diode, so the
benches now take ``ib`` from the bias block itself or sink 1 uA from the pin.

Common-mode loop measured at the wrong point
--------------------------------------------

The common-mode loop was first broken where the CMFB senses the outputs. In
the hold phase the summing nodes follow the output common mode through the
integrating capacitors, and the input pair turns that into a common-mode
output change through the output resistance of its tail. That local loop
has a gain near 150 and stayed closed, so the measured return ratio at 10 Hz
was -76 although the whole loop is negative. Each op-amp's loop is now
broken once at its outputs, with the CMFB sensing the far side, so that both
paths are opened. The return ratio at 10 Hz is then positive in every phase
(``loop_wide``, ``loop_narrow``).

Loop bench DC path around the break
-----------------------------------

The bench-only DC path of each CMFB control node first took its level from
the op-amp side of the probe. At 10 Hz the 1 Gohm path carried more signal
than the sense capacitors, so the measured loop bypassed the break. The
path now starts on the same side of the probe as the capacitors that it
stands for.

Noise bandwidth counted twice
-----------------------------

The noise estimate first put the closed-loop pole of each op-amp at
(pi/2) beta GBW and then weighted the density with a one-pole response,
which holds the pi/2 of the noise bandwidth again. The in-band output noise
read 308 uVrms. With the pole at beta GBW the same op-amp gave 237 uVrms
(kT/C 91 uVrms, op-amp 219 uVrms).

Supply written as a node name
-----------------------------

The first op-amp block bench tied the CMFB phase inputs to ``{vdd}``, which
ngspice takes as a new node rather than the supply. The CMFB control then
floated and the outputs sat 280 mV below vcmo, which the operating-point
check caught. The phase inputs now go to the ``vdd`` node.

Operating point of the clocked inverter
---------------------------------------

The slew inverter in the op-amp bench first had no DC path at its CMFB
control node. The operating point found the outputs high, so the 1 Gohm
input paths left the input common mode at 0.95 V for milliseconds and the
output step never reached 80 %. A 1 Gohm path from the output common mode,
as in the open-loop instance, now sets the first operating point, and the
clocked CMFB takes over from there.

Output common mode under mismatch
---------------------------------

In the ten fixed-seed mismatch samples of ``loop_wide`` at tt, the
frozen-phase operating point first left outputs and summing nodes of every
sample up to 25 mV from vcmo and vcmi, outside the 20 mV check of the loop
decks. The CMFB control had to move that far to absorb the current mismatch
of the first-stage loads, the floating sources and the CMFB mirror. Three
changes were tried in turn, each run on the same ten samples:

#. The CMFB mirror puts the whole CMFB nfet current into each side rather
   than half, with the loads widened to match: 6 of 10 samples failed.
#. The load reference (the pfet copy and the nfet diode that set the load
   current) has four fingers at 2 uA instead of one at 0.5 uA, so that its
   mismatch moves the load current less: 2 of 10 failed.
#. The CMFB nfet and its replica run in weak inversion (W/L = 10 and 5 at 1
   and 0.5 uA): 1 of 10 failed. In that sample the output common mode of
   op-amp 1 is 14.9 mV low, half its differential offset adds 2.2 mV, and
   4.4 pA leaking from the summing node through the 1 Gohm DC path adds 4.4
   mV, so one summing node read 21.4 mV from vcmi.

These changes raised the systematic common-mode offset at ff_hot, which
the whole CI run then showed: the outputs settled 10.7 mV (wide) and 14.5
mV (narrow) from vcmo in ``startup`` and ``range_step``, against 8.6 mV
before and above their 10 mV rows, and ``loop_narrow`` at 85 C failed its operating-point check. The
cause is the drain-voltage dependence of the current at L = 2 um. The CMFB mirror copies and
the CMFB nfet sit near 1.4 V of drain voltage while the diodes that set
their currents sit near 0.6 V, so at ff_hot the mirror delivered 8 % more
than the nfet drew and the control had to sit 10.8 mV below its replica
level to pull the balance back. With L = 4 um for the CMFB mirror, the CMFB
nfet and its replica, the clocked inverter of ``opamp`` at ff_hot and 85 C
settles 4.9 mV (wide) and 7.0 mV (narrow) below vcmo instead of 10.3 and
14.3 mV, ``startup`` at ff_hot ends 7.3 mV from vcmo, and all ten mismatch
samples of ``loop_wide`` pass the operating-point check.

Narrow-range phase margin at ss_cold
------------------------------------

With a nulling resistor of about 11 kohm, op-amp 3 in phase 2 had 53.1 deg
of phase margin in the narrow range at ss_cold and -40 C (``loop_narrow``).
In the narrow range the output pair runs at a quarter of its current, so its
1/gm rose above the resistor and the Miller zero moved into the right
half-plane. The resistor is now about 26 kohm, above 1/gm of the output pair
in either range, and the same case reads 60.0 deg. The wide-range margins
rose to between 77 and 105 deg at ss_cold and ff_hot, and the passband gain
and THD of ``pass_wide`` at tt did not move.

Narrow-range margin before drawing
----------------------------------

With the 26 kohm nulling resistor, op-amp 3 in phase 2 had 60.0 deg of
phase margin in the narrow range at ss_cold and -40 C (``loop_narrow``),
and 55.8 deg with 50 fF more on ``an``, ``ap``, ``bn`` and ``bp``, 30 fF on
``zp`` and ``zn`` and 60 fF on each output, which extraction can add. The
cause is the pole at the output pfet gates. Each gate is driven through its
floating source, whose impedance at a quarter of the wide-range current is
high, and it sees the 50 um output pfet. Three changes were run in turn:

#. A 46 kohm nulling resistor alone gave 68.5 deg, and 63.4 deg with the
   added wiring, but it raised the open-loop unity-gain frequency that the
   noise estimate integrates from 5 to 7.7 MHz. The noise estimate rose from
   229.6 to 261 uVrms at tt, above its 250 uVrms row.
#. Each floating source carries 1 uA instead of 0.5 uA, at the same device
   densities, so the output-stage current is unchanged and the gate
   impedance halves. Because the loads must then sink 4 uA, they became 8
   fingers each (an even count, so that they interleave with their
   reference). With the 26 kohm resistor the margin was 62.0 deg, and the
   DC gain in the narrow range at ff_hot and 85 C fell to 59.98 dB, below
   its 60 dB row.
#. The loads at L = 8 um instead of 4 um keep their noise current below
   the input pair's, the input pair at L = 2 um instead of 1 um raises the
   first-stage output resistance, and the nulling resistor is 36 kohm. The
   same case reads 66.2 deg (63.0 deg with the added wiring), the DC gain is
   at least 65.7 dB, and the noise estimate is 230.7 uVrms at tt.

The figures are from the schematic, in ``signoff sim`` runs of
``loop_narrow``, ``opamp`` and ``noise`` on 2026-12-23. The wide-range power
at tt rose from 119.6 to 125.3 uW and the narrow-range power from 38.6 to
40.1 uW (``pass_wide``, ``pass_narrow``).

Clock fall time across the crossings
------------------------------------

The first clock drivers pulled down through bare nfets. Their fall time
into the switch gates spread almost threefold between ss at 85 C and 1.62 V
and ff at -40 C and 1.98 V, where it came out at 0.86 ns. Every pull-down of
``clkgen`` now ends in a 4 to 5.5 kohm poly resistor. With the loads of the
next section, the edges of ``clkgen_check`` lie between 0.8 and 1.9 ns at the
three corners.

Clock bench loaded three times too heavily
------------------------------------------

The first clock bench loaded each phase with 40 switch gates. The ladder
has 14 switched branches, so each top-plate phase drives 14 nfet gates and
each delayed phase and its complement 14 transmission gates, besides the 12
nfet and 6 pfet CMFB switches. The heavier load made the bench's edges
slower and its power higher than in the filter. The bench now carries the
ladder's own gate counts, and reads 1.28 ns for the slowest edge and 1.51 uW
at tt, against 1.66 ns and 1.91 uW before.

Clock edges read too slow
-------------------------

At the default transient tolerance the clock bench read 10 to 90 % edges up
to twice as slow as a run with a 20 ps step. The bench sets ``trtol=1.5``,
which brings the edges within 2.5 % of that run. With the first loads it
took 200 to 212 time points a cycle at -40 C and 1.98 V, above the 200 of
the other benches. With the present loads that crossing is the subject of
the next section.

Clock pull-down length
----------------------

With the pull-down nfets of each phase at l = 0.15 um, ``clkgen_check`` took
225.25 time points a cycle at ff, 1.98 V and -40 C, above the 200 of
``points_clock``, and ``pass_wide`` took 188.4. At ff and -40 C the
l = 0.15 um nfet_01v8 needs about twice the Newton iterations that it needs
at 27 C, and l = 0.18 um does not. The pull-downs are now l = 0.18 um with
widths of 1.2 and 2.4 um, which keeps their drive. The same crossing then
gives 199.5 and 120.1 points a cycle, and every row of ``clkgen_check`` is
met there and at tt, ss_cold and ff_hot (``make crossings`` and
``signoff sim``, 2026-12-23). The case is kept as the row
``points_clock_cold``.

KLayout LVS of the drawn op-amp
-------------------------------

The kit's KLayout LVS deck first read no device from ``cells/ota.spice``,
because it takes devices only as M, C and R elements with units and cannot
read ``$`` comments, while the schematic calls the kit's devices as
subcircuits. It also looked for its deck under ``PDK_ROOT``, where this kit
has none, and took the substrate as a net of its own. ``make klayout-lvs``
now rewrites the schematic with ``tools/kit_lvs_netlist.awk``, runs
``run_lvs.py`` with ``PDK_ROOT`` unset and absolute paths, names the
substrate ``vss`` and lets the deck combine parallel fingers and dummies.
The netlists then match, and a dummy gate left untied makes both this
target and signoff's netgen LVS fail.

Wide-range power stretch, one attempt
-------------------------------------

The stretch row asks for 100 uW in the wide range, against 126.1 uW
extracted at tt. Everything but the op-amps takes about 7.6 uW there, so
each op-amp may draw about 17.1 uA instead of 21.8 uA. One attempt and one
refinement were simulated on a copy of commit 60a0dca with the op-amp as its
schematic (``signoff sim --schematic``, tt and ss_cold, and ``make noise``,
2026-12-23). The class-AB stack diodes went from two to three fingers
(output current 3.85 to 2.82 uA at tt), the load reference from 2 uA to
0.5 uA in one finger, the loads from 8 to 7 fingers and the CMFB branch and
its copies to half current.

The refinement draws 97.4 uW wide and 31.9 uW narrow at tt, with gain,
THD, DC gain, both phase margins, startup and noise (207.4 uVrms) met where
they were run. The narrow-range margin at ss_cold fell from 66.6 to
57.3 deg on the schematic. Three rows were missed at ss_cold. The output-stage
current read 1.64 uA against the 1.9 uA floor of ``opamp_output_current``,
because that current at ss_cold is 0.59 of its tt value. ``ota_rail_start``
took 48 cycles against 32 and ended 12.2 mV from vcmo against 10 mV,
because the halved CMFB transconductance doubles the common-mode offset that
the control must absorb. The change was not adopted. Keeping the full CMFB
and at least 3.25 uA of output current, the same cuts reach about 107 uW, so
the stretch needs the op-amps 1 and 2 sized for their smaller loads. The
mismatch samples, the ff_hot transients, the extracted op-amp and the layout
were not run for this attempt.

Ripple judged short of its edge
-------------------------------

The first run of ``model_wide`` read 0.617 to 0.620 dB of passband ripple at
tt, ss_cold and ff_hot, against 0.6 dB, with the counts then drawn
(28 4 3 4 1 25 3 2 18 4 2 2). The ideal response of those counts was
already 0.614 dB at the ripple edge fc/1.150. The capacitor search had
judged the ripple on its grid over 0 to fs/2, whose last point inside the
band lay at 0.867 fc, and read 0.589 dB there. ``model/ladder_caps.py`` now
takes the ripple on a grid of its own that ends on the edge, and its search
keeps 0.02 dB of the limit for the op-amps, which the model showed to add
0.003 to 0.006 dB. The new counts (30 5 3 4 2 19 2 2 21 4 2 2, still 96
units a side) give 0.569 dB, and ``model_wide`` reads 0.5694 dB with the
extracted op-amp at tt (``signoff sim``, 2026-12-23).

Kit flip-flops in the analog transient
--------------------------------------

With ``ctrl`` in the top level, a 25-cycle ``pass_wide`` run at tt took
84 s against 25 s without it, with the same 3,100 time points and 10 % more
Newton iterations, so each time point costs about 27 ms instead of 8 ms.
The 536 transistors of the extracted kit cells, with their coupling
capacitors, cost more than the rest of the filter. KLU instead of the
default solver saved 18 %. In a bench of ``ctrl`` alone at the default
truncation-error tolerance, a lone dfrtp_1 missed 4 to 5 of 200 toggles;
``trtol=1`` cured it, but in the whole filter it raised the time points to
278 a cycle, above the 200 of the time-point rows, and the run time by 2.3
times. ``method=gear`` at the default tolerance still raised ``ready`` about 84
cycles after reset in that bench, and ``chgtol=1e-16`` about 88 cycles after
it, against the 128 of the logic bench and of a ``trtol=1`` run. In ``startup`` at tt, with the default
tolerance, ``ready`` rose 104 cycles after the ramp in the narrow range and
not within the 200 recorded cycles in the wide range, while the bias nodes
held their level through both records, so the synchronised range did not
move on its own. In a 290-cycle bench of ``ctrl`` alone with a range change after
180 cycles, the default tolerance let the synchronised range and ``ready``
flip at falling clock edges within five cycles of reset: the time step
crossed the whole clock edge in one or two steps of 0.6 to 1.4 ns, and the
latches settled in the wrong state. Time-point corners every 0.2 or 0.4 ns
across both clock edges did not cure it (``ready`` after 109 and 110 cycles),
nor did ``trtol=3`` (105 cycles, and 55 after the change). At ``trtol=2``
and ``trtol=1`` ``ready`` rose on the 128th edge after reset and on the 64th
after the change, at 1.16 and 1.34 times the time points of the default.
Device bypass saved nothing once the KLU solver was in use, and KLU alone cut
a 25-cycle ``pass_wide`` run at tt from 79 s to 58 s with the same power to
0.01 uW. So every whole-filter deck uses KLU, ``startup``, whose figures
depend on the count, runs at ``trtol=2``, and the own row
``ctrl_ready_count`` fails if ``ready`` rises on any edge but the 128th
after the ramp. The other whole-filter benches keep the default tolerance,
on the reasoning that their range pin stays fixed and that a range moving
on its own would show in their figures; the mismatch samples below showed
that it can move.

The ``.ci/run`` of commit d46cfde showed that ``trtol=2`` is not enough in
the filter either. ``ready`` rose on the 128th edge after the ramp in the
wide range at tt and ss_cold, but 121 (tt) and 140 (ss_cold) cycles after
it in the narrow range, whose 6.25 us period lets the time step grow four
times as long between edges, and not within 200 cycles in either range at
ff_hot. In ``ctrl`` alone at ff_hot, ``ready`` rose after 103 cycles at
``trtol=2`` and after 116 at ``trtol=1``, against 127 in the same bench at
tt, and a lone dfrtp_1 toggling through one inverter at ff_hot toggled on
every clock edge twice at the default tolerance, and once, as it should,
at ``trtol=1`` and with the time step held under 20 ps.
The logic benches count 128 and 64 on the RTL and on the gate netlist, so
the rows ``ctrl_ready_count`` and ``ctrl_ready_after_settling`` were left
open on the simulation of the kit flip-flops, and a tighter tolerance cost
more than CI can carry (``startup`` took 41 to 45 minutes a corner at
``trtol=2``).

The same run failed ``thd_mismatch``: the fifth of five mismatch samples
of ``pass_wide`` gave -48.6 dB and drew 59.9 uW against 126.9 uW at
nominal, and the second -57.2 dB at 98.9 uW. A rerun of the fifth sample
with the run's own ngspice settings and the synchronised range saved drew
59.9 uW again, and ``range_sync`` flipped between its levels through the
whole record while the range pin stayed high, so the bias swapped between
the wide and the narrow currents. A rerun without the sign-off's
``.spiceinit`` (its compatibility mode among others) kept ``range_sync`` high and gave -83.1 dB at
123.5 uW. The flips come from the simulation of the kit flip-flops at the
default tolerance, not from the filter.

The cause is the length of the step, not the tolerance. A run of ``ctrl``
alone with the step held at 20 ps showed the clock buffer and the latches
switching 1.1 to 1.9 ns after the start of a clock edge at ff_hot and 1.5
to 2.9 ns after it at ss_cold, while ngspice, whose only corners on the edge
were the clock source's at 0 and 2 ns, crossed that time in steps of 0.5 to
1.4 ns. A lone toggling dfrtp_1 at ff_hot counted right with the step held
under 200 ps. Every whole-filter bench now carries two pulse sources,
connected to nothing, whose corners lie 1, 1.5, 2.5 and 3 ns after the start
of each clock edge (``benches/edge_points.inc``); ngspice shortens its step
after each corner. In the 290-cycle bench of ``ctrl`` alone at the default
tolerance, ``ready`` then rose on the 128th edge after reset and on the
64th after the change at tt, ss_cold and ff_hot, at 1.5 times the time
points. Corners 1, 1.5 and 2.5 ns after the edge also counted right, while
corners 0.5 and 0.6 ns after it counted 136 at tt. In a 25-cycle
``pass_wide`` run at tt the corners raised the time points from 120 to 153
a cycle with the same power to 0.03 uW. ``startup`` is back at the default
tolerance, and ``range_step`` runs each clock only while it is in force, so
that the idle clock sets no corners, which takes it from 178 to 151 points
a cycle. With these changes, ``signoff sim`` runs of 2026-12-24 gave
``ready`` on the 128th edge after the ramp in both ranges of ``startup`` at
ff_hot, ``ready`` 64 edges after each range change in ``range_step`` at tt,
and a steady synchronised range through the nominal run and the five
mismatch samples of ``pass_wide``, whose THD lay between -85.6 and
-90.4 dB at 125.5 to 133.0 uW. The pass, stop and range-step benches now
print the ready count and the moves of the synchronised range, and own
rows hold them to 128 edges, 64 edges and no moves. The ``.ci/run`` of
commit 8250ced met all of them at every corner, with ``ready`` 105 to 122
cycles after common mode and bias had settled in ``startup`` and
``thd_mismatch`` at -85.4 dB in its worst sample.

The same runs showed a race in the benches: ``rst_n`` rose with a clock
edge, so the first edge to see it differed between runs and ``ready`` came
127 or 128 edges after that edge. The pass and stop benches now release
``rst_n`` a quarter period after an edge.

In-band noise of the complete estimate
--------------------------------------

Completed with the hold-phase samples of each op-amp's output and op-amp
3's direct term (``model/noise_estimate.py``), the estimate read 247.0 uVrms
at tt, 226.6 at ss_cold and 254.2 at ff_hot on the op-amp schematic of
commit a1e1459, against the 250 uVrms limit and the 225 uVrms that leaves
10 % margin; kT/C of the capacitors alone is 88.8 uVrms at tt. By the
device terms of one op-amp's .noise at tt, the first-stage loads xn3 and
xn4 gave 70 % of the white noise and 86.5 % of the noise in the band, the
input pair 12 %, the floating sources 7.5 % and the CMFB mirror 5.5 %. The
old comment on the loads, that l = 8 um keeps their noise current below
the pair's, held for flicker noise only: at w/l = 2 their gm was close to
the pair's. Each attempt below is a ``signoff sim`` run of the ``noise``
bench of 2026-12-24, on the op-amp schematic.

1. Larger Miller capacitors, at the same currents: sides of 33, 35 and 37 um
   gave 240.3, 235.5 and 230.4 uVrms at tt (224.0 at ff_hot for 37 um), but
   1.52 times the capacitance took the GBW from 4.97 to 4.03 MHz, which the
   settling in half a clock period cannot spare. Rejected.
2. Loads at w/l = 1 (w = 8, l = 8, eight fingers): 233.9 uVrms at tt and
   241.3 at ff_hot. Not enough.
3. Loads at w/l = 1/2 (w = 4, l = 8): in 1 um fingers (four) 222.6 at tt and
   228.2 at ff_hot; in 0.5 um fingers (eight) 221.6 at tt and 227.5 at
   ff_hot. At w = 8, l = 16 the figure was 214.9 at tt, but the rows no
   longer fit the floorplan. The eight 0.5 um fingers stand, since they keep
   the interdigitation of the rows and the reference xnd at the loads'
   density (w = 2, l = 8, four fingers). The DC gain rose to 66.5 dB at
   ff_hot and 68.7 dB at ss_cold, the narrow-range phase margin was 65.4 deg
   at ss_cold, and the output current and sink rows of the op-amp bench did
   not move.

The specification judges noise at typical. At ff_hot, 227.5 uVrms is within
the limit but inside the 10 % margin, and the stretch row ``noise_corners``
prints the figure at every corner.

Time points with the co-simulated logic
---------------------------------------

With ``rtl/ctrl.sv`` co-simulated through d_cosim in every whole-filter
bench, ngspice cuts ``trtol`` from its default of 7 to 1 for the XSPICE
bridges, unless ``xtrtol`` sets another value. In ``signoff sim`` runs at
tt of 2026-12-24 whose run folders were lost with their machine, so that
the tree they ran on is not known, ``trtol=1`` doubled the time points of
``pass_wide`` (256 a cycle against 119 at ``xtrtol=7``) and gave -90.4 dB
of THD, and ``range_step`` at ``trtol=1`` once printed a ready count of 6
after a change, which was not run again. ``signoff/ladder.toml`` now sets
``xtrtol=5``. In ``signoff sim`` runs at tt of 2026-12-24 on the circuit of
commit 0fed60d with the co-simulation that the commit after it holds, ``pass_wide`` read -89.3 dB of THD, -0.304 dB of gain and
125.3 uW with 131.7 points a cycle in 632 s at ``xtrtol=5``, and -85.0 dB,
-0.303 dB and 125.4 uW with 119.2 points a cycle in 573 s at
``xtrtol=7``; ``range_step`` read 64 edges to ``ready`` after each change
with 128.9 points a cycle in 1,157 s; and ``ctrl_cells`` counted 128 edges
after reset and 64 after each change on the kit cells.

The co-simulation saved less time than planned. The ``.ci/run`` of commit
a9189e2 on a clean clone took 5,677 s on 8 cores, against 4,394 s for the
run of commit 186c86b with the kit cells, and the core-seconds of its run
folders were 7,170 for ``pass_wide`` with its five samples, 5,533 for
``stop``, 4,978 for ``range_step``, 3,240 for ``startup`` and 3,046 for
``pass_narrow``, against 6,643, 5,067, 4,842, 3,140 and 2,631 then, and
41,117 in all, so the eight cores were busy throughout. In ngspice runs of
2026-12-24 of the ``pass_wide`` deck at tt as ``signoff sim`` wrote it, cut
to 40 us (25 cycles), the run took 64.7 s with the co-simulated logic and
57.3 s with ``ctrl`` replaced by two fixed sources, so the logic is no
longer the cost. 77 % of the analysis time is the evaluation of the devices
(``rusage all``: 42.8 of 55.4 s in matrix load, 4.3 Newton iterations a
time point and 742 rejected points against 3,431 accepted). With the
op-amp's schematic in place of its extraction, the same run took 26.9 s
for the same points: the extraction lists each drawn finger as a device of
its own, which doubles the time of each point. The plan's estimate of the
saving rested on 8 ms a time point for the filter without ``ctrl``, from a
25-cycle run at tt of an earlier session (design review R33); in the runs
above it is about 16.7 ms, and what makes the difference was not found.
``ci_time`` stays on the pending list with these figures.

Load rows in 0.5 um fingers
---------------------------

With the first-stage loads redrawn in 0.5 um fingers for the noise (see
In-band noise of the complete estimate), the layout script still put the
met2 bars of ``an`` and ``ap`` 0.5 um either side of each load row's
centre, which is off the 0.25 um half-width of the new source and drain
strips. ``layout/ota.tcl`` now runs a met1 strip from each drain to its
bar: the via next to the gate bar sits on the strip as close as met1
spacing allows and the other on a stub past the ring, and the bottom row's
``an`` bar shares the via of the output gate feed, since a via just above
it left a met1 notch on that track. The planted via fault
``tests/faults/pair_an_via_missing.patch`` moved with the lines it
changes. The drawn op-amp then passed ``signoff run signoff/ota.toml``
(DRC, LVS, extraction and its fault) and ``make klayout-lvs`` on
2026-12-24.

Pair rows apart
---------------

To put both inputs' gate bars between the pair's rows (design review R27),
the bottom row moved 1 um down, and the two rows' rings no longer touched.
The bottom row's sources then reached the tail only through the n-well,
which ``signoff run signoff/ota.toml`` on the work tree of 2026-12-24
reported as an open source at (57.985, 11) while Netgen still matched. Both rows' tail bars now join on
met3 over the ring sides, and an n-well strip fills the gap between the
rows, whose notch had broken nwell.2a and hvi.5.

First-stage outputs to their tracks
-----------------------------------

The first cut of the symmetric routing took the an and ap risers beside the
pair down to a met2 line under the pair and out to their tracks. In
``signoff extract signoff/ota.toml ota`` of that work tree (2026-12-24) an
had 63.45 fF against 60.84 fF on ap (4.1 %),
3.5 fF of it to vss: ap's line ran over ap's own load bar, which shielded
part of that bar from the substrate, while an's ran over open substrate and
the other half of the ap bar. The bottom load row's an bar, 0.77 um from the
vss bus, gave another 1.2 fF. The risers now reach their tracks through the
nulling resistors' feeds, which both nets already had, and the vss bus
moved 0.7 um down, which gave 62.06 against 61.15 fF (1.5 %) in the
extraction of commit a000588. Those feeds moved from 34.5 to 33.8 um, since
a riser that ended at 34.5 um came within 1.2 um of a Miller capacitor's
bottom plate (capm.2b, capm.11).

The inner-net labels ``an`` and ``ap`` sat on the pair's old met2 bars at
x = 40 and 92 um, which the new bars no longer reach, so the netlist of
``make klayout-lvs`` named those nets by number while both LVS checks still
matched. Benches probe
neither today, but the layout script promises every inner net by name, so
both labels now sit on the nulling resistors' feeds. The m3 crossing of
the mirror's twisted bars first ended its horizontal run at the vertical
run's centre line, which left a 0.15 um notch (met3.1); the run now goes
on to the vertical run's far edge.

Settling staircase for the output limit
---------------------------------------

The staircase that sets the model's output limit (design review R26) holds
each level for up to 360 half periods. With the 1 Gohm level-shifted
feedback of the other block decks across the 2 pF feedback capacitors, a
held level drooped by several percent over the staircase, so the deck uses
1 Tohm there. In the narrow range at tt the inverter came back from the
overload at the top of the rising leg 0.31 mV off its first rest, so each
leg is measured from the rest level just before it. The model first read
its limit table from the packed parameter at every step, which cost
157 us an access in Icarus and six minutes a sweep; the table is now
unpacked once at time 0. These figures come from runs of the model benches
on the work tree of 2026-12-24 with the extracted op-amp of commit
a000588.

Phase load of the drawn network
-------------------------------

The first drawing of the capacitor network put one vss met3 plate over the
whole phase bus and the six met2 phase lines at a 0.9 um pitch. Each phase
line then carried 174 to 196 fF of extracted wiring, 110 fF of it to the
plate, against the 50 fF that the clock bench had assumed for all of the
filter's clock wiring. With ``clkgen_check`` loaded by the extracted
network, the slowest 10 to 90 % edge was 5.55 ns at tt and 6.38 ns at
ss_cold, against the 3 ns of ``clock_edge``.

The plate now covers the bus only where the summing-node ports cross it,
and the lines stand 1.5 um apart, which leaves 111 to 122 fF a line. An
order that alternated phase-1 and phase-2 lines, tried first so that no
line would have a neighbour switching at the same time, coupled the rising
edge of p2 into p1d as it held low, and the bench lost p1d's edge at tt, so
each line keeps its own phase group beside it. The slowest edge was still
3.82 ns at tt and 4.61 ns at ss_cold. The output stages of ``clkgen`` were
then sized for the drawn load: pull-down resistors of 3.0 to 3.4 kohm
instead of 4 to 5.5 kohm, with nfets and pull-up pfets widened to match.
Sized for edges of about 2.5 ns at ss_cold, the bench took 206.5 time points
a cycle at ss_cold and 212.75 at ff and -40 C, above the 200 of
``points_clock``. Sized for 2.8 ns it took 200.5 at ff_hot. With the pull-up
pfets at l = 0.18 um like the pull-downs, it takes 198.5 at tt, 194.75 at
ss_cold, 197.75 at ff_hot and 199.5 at ff and -40 C, with its slowest edge
at 2.51, 2.82 and 2.26 ns. These figures come from ``signoff sim`` of
``clkgen_check`` on the work tree of 2026-12-25 before commit, and the
``.ci/run`` of commit 70baeab gave the same.

Layout folders of the two drawn blocks
--------------------------------------

``layout/ota.tcl`` deletes every Magic cell in ``build/layout`` before it
draws, so the network's cells could not share that folder. The network's
script writes its cells into ``build/layout/ladder_core`` and its GDS
beside ``ota.gds``.
