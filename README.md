minnow-ladder
=============

minnow-ladder is a fully differential third-order elliptic switched-capacitor
low-pass filter for the baseband of a narrowband sub-GHz receiver. Its
cutoff is fs/32, so the clock sets the band: 20 kHz with a 640 kHz clock
(wide range) and 5 kHz with 160 kHz (narrow range). It is built from SKY130
1.8 V devices and is specified from 1.62 to 1.98 V and from -40 to 85 C.

The ladder is a leapfrog of three bottom-plate integrators with
cap_mim_m3_1 unit arrays and transmission-gate switches. Each op-amp is a
Miller-compensated fully differential two-stage with a push-pull output held
by a floating class-AB current source, so its bias sits at microamps while
its output supplies the integrating capacitors' charge. Common mode is set by
switched-capacitor dynamic CMFB. The RANGE pin scales every op-amp current by
four.

```
            +---------+    +---------+    +---------+
 inp/inn -->| int 1   |--->| int 2   |--->| int 3   |---> outp/outn
            | ota xo1 |<---| ota xo2 |<---| ota xo3 |
            +---------+    +---------+    +---------+
                 ^      C2 coupling (1 <-> 3)   ^
  clk ----------> clkgen --> p1 p1d p1db p2 p2d p2db (every switch, every CMFB)
  ibias, range -> bias ----> ib1 ib2 ib3
  vdd ----------> vref ----> vcmo (vdd/2), vcmi (0.28 vdd)
```

Results
-------

The figures at every corner are in `doc/datasheet.rst`. They come from the
`.ci/run` of commit 70baeab on 2026-12-25, on a clean clone with an empty
HOME, which took 6,670 s on 8 cores against the 30-minute aim (see
`signoff/pending`). It ended SIGNOFF PASS for `signoff/ladder.toml`,
`signoff/ota.toml` and `signoff/ladder_core.toml`. The commits after it
change the documents, the pending list's reasons, three comments of
`layout/ladder_core.tcl`, an unused constant of `model/core_check.py`, one
log line of `model/agree.py`, the datasheet's source label of the clock
rows, the place that names the counts' netlist (now `ladder_caps.NETLIST`)
and `tools/pair_wiring.py`, which now also reads the network. On a fresh
clone of commit 409da45 with an empty HOME, pytest (192 passed), `make
klayout-lvs` and `signoff run` on `signoff/ota.toml` and
`signoff/ladder_core.toml` (SIGNOFF PASS for both) were run again, and both
layouts' GDS files differ from those of the `.ci/run` only in their time
stamps. The stretch power row is missed.
Rows marked model come from the real-number model and the noise row is an
estimate from the op-amp schematic. Every other filter row is a transistor
run with the op-amps and the capacitor network extracted from their
layouts and `rtl/ctrl.sv` co-simulated: the gain, THD, power, phase margin,
mismatch, stopband, start-up, range-step and time-point rows, and the
filter side of `agreement`. The clock rows run the clock generator's
schematic into the extracted network. The power rows read the analog
blocks' supply; `ctrl_cells` runs the logic on
the kit's cells, where it draws 0.40 uW at 640 kHz and 0.10 uW at 160 kHz at
tt. `ready` rose on the 128th clock edge after reset and the 64th after each
range change at every corner, in the co-simulated benches and on the kit
cells. The drawn op-amp rejects the supply by at least 104.9 dB and the
input common mode by at least 110.8 dB at fc of each range
(`supply_rejection`, `common_rejection` in `signoff/ota.toml`).

| Row | Figure | Limit | tt | Worst | Unit |
|---|---|---|---|---|---|
| gain_wide | pass_wide.gain_db | -1 to 1 | -0.31 | -0.31 (ff_hot) | dB |
| gain_narrow | pass_narrow.gain_db | -1 to 1 | -0.31 | -0.31 (ff_hot) | dB |
| thd_wide | pass_wide.thd_db | at most -50 | -90.1 | -84.1 (ss_cold) | dB |
| atten_wide | model_wide.atten_db, model | at least 30 | 36.24 | 36.24 | dB |
| atten_narrow | model_narrow.atten_db, model | at least 30 | 36.24 | 36.24 | dB |
| pm_wide | loop_wide.pm_deg, -40 to 85 C | at least 55 | 83.8 | 81.4 (ss_cold) | deg |
| pm_narrow | loop_narrow.pm_deg, -40 to 85 C | at least 55 | 67.0 | 63.1 (ss_cold) | deg |
| dc_gain | opamp.dc_gain_db, -40 to 85 C | at least 60 | 67.8 | 66.5 (ff_hot, 85 C) | dB |
| power_wide | pass_wide.power_uw, analog blocks | at most 180 | 126.9 (127.3 with the logic) | | uW |
| power_narrow | pass_narrow.power_uw, analog blocks | at most 50 | 40.6 (40.7 with the logic) | | uW |
| thd_mismatch | pass_wide.thd_db, 5 samples at tt | at most -50 | -86.7 | | dB |
| agreement | agree.gain_error_db, model against transistors | at most 0.3 | 0.010 | 0.015 (ff_hot) | dB |
| function | stop.atten_db, both ranges | at least 30 | 43.6 | 43.5 (ss_cold) | dB |
| startup | startup.settle_cycles, both ranges | at most 128 | 8 | 21 (ss_cold) | cycles |
| ctrl_ready_after_settling | startup.ready_margin_cycles, both ranges | at least 0 | 120 | 107 (ss_cold) | cycles |
| range_cm | range_step.cm_error_mv | at most 10 | 1.99 | 2.20 (ff_hot) | mV |
| clock_edge | clkgen_check.edge_ns, into the extracted network | at most 3 | 2.52 | 2.82 (ss_cold) | ns |
| points_pass | pass_wide.points_per_cycle | at most 200 | 134.5 | 137.8 (ff_hot) | points |
| noise_wide | noise.out_uvrms, schematic estimate | at most 250 | 221.6 | 227.5 (ff_hot, stretch row) | uVrms |
| dr_wide | model_wide.dr_db, model, stretch | at least 66 | 75.2 | 75.1 (ss_cold) | dB |
| power_wide_stretch | pass_wide.power_uw, stretch | at most 100 | 126.9 (missed) | | uW |
| network_cutoff | network.f3db_over_fc, extracted network | 0.99 to 1.01 | 0.999 | 0.9989 (ss_cold) | fc |
| network_ripple | network.ripple_db, extracted network | at most 0.6 | 0.568 | 0.569 (ss_cold) | dB |
| network_atten | network.atten_db, extracted network | at least 36 | 36.23 | 36.23 | dB |
| network_clock_coupling | network.clock_coupling_pct, extracted network | at most 0.1 | 0.029 | 0.033 (ff_hot) | % |

The noise figure is an estimate and not a simulation of the switched
filter: .noise of one op-amp, read from its schematic, sampled in each
op-amp's integrating and hold phases through the ladder equations, plus
sampled kT/C. `make noise` prints every term.

The drawn capacitor counts give -0.30 dB at 0.25 fc, a -3 dB point at 0.998
fc, 0.569 dB of ripple and 36.2 dB from 2.2 fc to fs/2 in the ideal
sampled-data equations, with ideal op-amps and switches (`caps` bench),
from 96 units of 0.2 pF on each side. With every extracted unit and
parasitic of the drawn network in the same equations (`network` bench of
`signoff/ladder_core.toml`) they give a -3 dB point at 0.999 fc, 0.568 dB
of ripple and 36.2 dB, and the largest coupling from a clock phase into a
summing node is 0.033 % of the smallest branch capacitor.

Against the `.ci/run` of commit 1151b24, with the network's schematic and
its estimated wire loads, the extracted network and the clock stages sized
for it moved the wide-range power from 125.3 to 126.9 uW, the phase margin
in the narrow range at ss_cold from 64.7 to 63.1 deg, the stopband at tt
from 43.7 to 43.6 dB and the start-up at tt from 7 to 8 cycles. The gains
at 0.25 fc stayed at -0.31 dB, and `pass_wide` took 134.5 time points a
cycle at tt instead of 131.7.

Blocks
------

| Cell | File | Contents |
|---|---|---|
| `ladder` | `cells/ladder.spice` | top level: the op-amps, shared blocks and the capacitor network |
| `ladder_core` | `cells/ladder_core.spice` | the three integrators' capacitor arrays, dummy units and switches |
| `ota` | `cells/ota.spice` | class-AB Miller op-amp with its switched-capacitor CMFB |
| `clkgen` | `cells/clkgen.spice` | non-overlapping two-phase clock with delayed phases and complements |
| `bias` | `cells/bias.spice` | cascoded current distribution from the 1 uA reference, 1x or 1/4x by RANGE |
| `vref` | `cells/vref.spice` | poly resistor divider with MOS decoupling for vcmo and vcmi |
| `ota` layout | `layout/ota.tcl` | Magic script of the drawn op-amp, judged by `signoff/ota.toml` |
| `ladder_core` layout | `layout/ladder_core.tcl` | Magic script of the drawn capacitor network, judged by `signoff/ladder_core.toml` |
| `ctrl` | `rtl/ctrl.sv` | RANGE synchroniser and the `ready` flag, co-simulated in the whole-filter benches and synthesised onto sky130_fd_sc_hd cells for `ctrl_cells` |
| model | `model/ladder_model.sv` | real-number model of the ladder with the op-amps' finite gain, bandwidth, slew and swing |

The op-amp is drawn. `layout/ota.tcl` is a Magic script that places the
kit's own device generators on a fixed grid, wires them on li, met1 and
met2 (met3 for the first-stage risers and vbn, met3 and met4 at the
capacitors) and writes `build/layout/ota.gds`. Every row whose cell is
`ota` simulates the netlist extracted from it (capacitance only), and
`signoff/ota.toml` judges the drawn op-amp alone: DRC, LVS, extraction,
its DC gain from `benches/ota_open.sp`, and its rejection of the supply and
the input common mode in closed loop from `benches/ota_rejection.sp`.

| Region | Devices | Matching |
|---|---|---|
| centre, own n-well on tail | input pair, 2 x 8 fingers of 5/2 um | two rows, ABBA over BAAB in two-finger units, a dummy at each row end; every input and first-stage output route of one side is the other side's turned about the pair's centre |
| beside the pair, vdd well | tail halves, bias copies of ib | bias copies in one row |
| bottom | first-stage loads and their reference, 8 + 8 + 4 fingers of 0.5/8 um | two rows, A B R B A over B A R A B, dummies at the ends |
| above the bias bus | CMFB mirror, CMFB nfet and replica | mirror interdigitated with its diode, dummies at the ends; the an and ap bars swap heights at the centre |
| left and right edges | output pairs with their floating sources beside the output pfets | mirrored about the centre |
| middle | Miller capacitors, nulling resistors | side by side, the left capacitor mirrored so that both top plates face the resistors |
| top | DCMFB capacitors C3, C1 C2 C1 C2 C1 C2, C4 | C1 and C2 interleaved |

The pair's gate bars lie between its two rows, away from the supply lines:
each row's inner gates on their own pad bar, its outer gates on a bar over
the row's ring, with one met2 jump for each input across the other's bar.
The an and ap bars of the pair and the CMFB mirror meet on a met3 riser
beside the pair, which reaches its track through the nulling resistor's
feed, so neither crosses the bias row or the class-AB stacks. vbn reaches
the load gates down the pair's centre line, and ctrl crosses both tracks.
The table gives the wiring capacitance of each paired net, the sum of every
wiring capacitor on it, read by `tools/pair_wiring.py` from the extracted
netlist of the `.ci/run` of commit 70baeab (the same as the `.ci/run` of
commit 1151b24 and `signoff extract signoff/ota.toml ota` for the layout of
commit a000588 gave).

| Pair | Plus (fF) | Minus (fF) | Difference |
|---|---|---|---|
| inp/inn | 20.91 | 20.88 | 0.1 % |
| an/ap | 62.06 | 61.15 | 1.5 % |
| bn/bp | 22.93 | 23.00 | 0.3 % |
| outp/outn | 117.06 | 117.31 | 0.2 % |
| zp/zn | 84.13 | 84.13 | 0.0 % |
| senp/senn | 54.35 | 53.57 | 1.4 % |

The layout is 134.4 x 93.9 um, and signoff measured 12,623 um2. Its picture
is `doc/ota_layout.png`, made by `make layout-png` (`tools/layout_png.py`).

![op-amp layout](doc/ota_layout.png)

The capacitor network is drawn as well. `layout/ladder_core.tcl` places
the 192 cap_mim_m3_1 units of the arrays, 186 dummy units and the 216
switch devices of the 36 branches from the kit's generators and writes
`build/layout/ladder_core.gds`. Every whole-filter and loop row simulates
the netlist extracted from it together with the extracted op-amps.
`signoff/ladder_core.toml` judges the network alone: DRC, LVS, extraction,
a planted layout fault (one unit of the input capacitor's p half left
unwired) and four rows from `model/core_check.py`, which reads every unit
and every parasitic between the network's own nets from the extracted
netlist and puts them into the ladder's charge equations with ideal
switches and op-amps.

| Region | Contents | Matching and parasitics |
|---|---|---|
| three arrays, side by side | integrators 1, 2 and 3 in 20, 12 and 16 columns of five unit rows | each column holds one capacitor of one half, column k and column N-1-k hold the same capacitor in opposite halves, and the branch columns stand between the integrating capacitor's columns; one ring of dummy units around each array, and dummies in the unused slots of the short columns |
| below each array | two met4 summing-node tracks | the tracks swap once near the array's centre, so each summing node runs half its length on each; every other net crosses under them on met3 |
| switch row | one tile of six devices under each branch column | top plates to the two nfet switches, bottom plates to the transmission gates; the switch to the summing node stands apart, so that only its own gate lies within 2 um of that node |
| bottom edge | signal lines, vcmi and a vss rail on met3, the six phase lines on met2 at a 1.5 um pitch | each summing-node port crosses the bus over a vss plate of its own, and each phase line has only its own phase group beside it |

Both layout scripts take their geometry helpers (rectangles, vias, labels
and the generator call) from `layout/geometry.tcl`. The summing nodes and
op-amp outputs leave on met4 at the bottom edge,
toward the op-amps, and the phases and the other nets at the left edge. The
network is 700.9 x 115.3 um. Its picture is `doc/ladder_core_layout.png`.

The paired nets carry equal wiring within 0.6 %, the sum of every wiring
capacitor on each net as `tools/pair_wiring.py` reads it from the
network's extracted netlist in the `.ci/run` of commit 70baeab. Each
branch's top and bottom plates match their other half's exactly.

| Pair | Plus (fF) | Minus (fF) | Difference |
|---|---|---|---|
| g1p/g1n | 433.77 | 432.18 | 0.4 % |
| g2p/g2n | 257.66 | 256.08 | 0.6 % |
| g3p/g3n | 318.06 | 316.40 | 0.5 % |
| u1p/u1n | 656.71 | 659.04 | 0.4 % |
| u2p/u2n | 447.57 | 449.43 | 0.4 % |
| outp/outn | 525.13 | 522.13 | 0.6 % |
| inp/inn | 136.71 | 136.93 | 0.2 % |

The totals match, but the neighbours differ. inn runs beside u1p along the
switch row (58.7 fF against 1.0 fF from inp to u1n), and g2n couples 8.7 fF
to u2n against 1.4 fF from g2p to u2p. The second enters the charge
equations behind `network_cutoff`, `network_ripple` and `network_atten`.
The first joins two driven nets and puts no charge on a summing node.

![capacitor network layout](doc/ladder_core_layout.png)

The capacitor counts in `cells/ladder_core.spice` are generated by
`model/ladder_caps.py`, which searches each integrator's scale factor for
whole units that keep the -3 dB point within 1 % of fs/32, the ripple at or
below 0.6 dB and at least 36 dB from 2.2 fc to fs/2 with ideal op-amps.

`ctrl` synchronises the RANGE pin with two flip-flops on the filter clock
and drives the op-amp bias from the synchronised level. `ready` falls at
reset and at every change of the synchronised range, and rises on the 128th
clock edge after reset and the 64th after a change. A change during the
start-up count never shortens it. `rst_n` is asserted at once and released
through two flip-flops. Every whole-filter bench co-simulates `rtl/ctrl.sv`
through ngspice's d_cosim behind the same ports (`benches/ctrl_cosim.inc`),
with an input bridge at half the supply and output bridges at the supply's
levels with the kit cells' edges. `make ctrl-netlist` synthesises the logic
with Yosys and writes it as SPICE over the kit's cells
(`build/ctrl/ctrl.spice`), and the `ctrl_cells` bench simulates those cells,
extracted from the kit's layouts, at every corner: the ready counts after
reset and after a change in each direction, the output edges, and the
logic's own supply power. The power rows therefore read the analog blocks'
supply, and the datasheet adds the logic's power. `ctrl_flow` takes the
same RTL through the kit's stock OpenROAD flow for sky130hd.

The real-number model steps once a clock period through the three
integrator equations with the drawn unit counts. Each step keeps
1/(1 + 1/(A beta)) of itself for the op-amp's DC gain, slews at the measured
rate, settles linearly at beta times GBW over the half period less 25 ns,
and passes the op-amp's output limit, a table of settled against ideal
level. `model_wide` and `model_narrow` measure A, GBW and slew on the
extracted op-amp at their corner, and take the limit and the swing from a
staircase of 20 mV stairs into the unity-gain inverter with its in-filter
load (2 pF + 6 pF a side, CMFB clocked), each stair read where the model
ends its half period. The swing is the largest level whose stair settles
within 1 %. They read the counts from `cells/ladder_core.spice` and run the model at
107 stopband tones from 2.2 fc to fs/2 and at passband and transition tones
from 0.05 to 1.3 fc. `agree` compares the model with
its own whole-filter run at 0.25 fc. The same model source runs in Icarus
Verilog and in Verilator, and `tests/test_model.py` compares the two.

Ports
-----

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `inp`, `inn` | input | differential input, common mode 0.9 V, from 1 kohm differential |
| `outp`, `outn` | output | differential output, common mode vdd/2, 2 pF load each |
| `clk` | input | 640 kHz wide, 160 kHz narrow, 1.8 V CMOS |
| `range` | input | 1 selects wide, 0 narrow |
| `ibias` | input | 1 uA sourced into the pin |
| `rst_n` | input | active-low reset of `ctrl`, 1.8 V CMOS; the synchronised range is narrow while it is low, whatever the clock |
| `ready` | output | high once common mode and bias have had 128 clocks after reset or 64 after a range change; nothing is promised until it rises |

A range switch changes both RANGE and the clock. Going from narrow to wide,
RANGE must rise before the clock speeds up. Going from wide to narrow, the
clock must slow down before RANGE falls, so that quarter-current op-amps
never run at 640 kHz. Output common mode and bias settle within 10 mV in 64
clock cycles after each step.

Use
---

On a fresh clone, with the machine tools below on PATH:

```
make sim    # the main job: the filter and model benches at typical, one table
make test   # the tests: pytest, the layout checks and signoff run on every configuration
```

Each installs what it uses first (`make install`: the packages of
`requirements.txt`, and g++ from Debian where it is missing, which
Verilator needs for the co-simulated `ctrl`), then draws the op-amp and the
capacitor network and builds `ctrl` as kit cells and as a co-simulation
library. On a fresh clone
of commit a9189e2 with an empty HOME, `make sim` took 2,133 s on 8 cores
with its default of 4 runs at a time, while `make plots` shared the machine;
`make test` is what `.ci/run` runs
(6,670 s for commit 70baeab, see Results).

The project needs the `signoff` command, which judges every bench against
the specification's limits and the project's own rows. Only a run whose
last line reads SIGNOFF PASS is signed off. It also needs ngspice, Magic,
Netgen, KLayout with a Python that has its module in `$PYTHON_EXE`, Yosys,
Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts in
`FLOW_HOME`, the SKY130 kit under `PDK_ROOT` and Python 3.

| Command | Does |
|---|---|
| `make sim` | runs the filter and model benches (pass_wide, pass_narrow, stop, startup, model_wide, model_narrow, agree) side by side at typical and prints one table |
| `make ctrl-netlist` | synthesises `rtl/ctrl.sv` into `build/ctrl/ctrl.spice` over the kit's cells, for `ctrl_cells` |
| `make ctrl-cosim` | builds `rtl/ctrl.sv` with Verilator into `build/ctrl_cosim/ctrl_cosim.so`, which every whole-filter bench co-simulates through d_cosim |
| `make ctrl-logic` | runs the logic bench and the reset test in Icarus |
| `make ctrl-flow` | takes ctrl through the kit's OpenROAD flow and times it at the slow and fast corners |
| `make layout` | draws the op-amp and the capacitor network into `build/layout/ota.gds` and `build/layout/ladder_core.gds` |
| `make klayout-lvs` | compares both layouts with `cells/ota.spice` and `cells/ladder_core.spice` in the kit's KLayout LVS deck, and fails on any mismatch |
| `make noise` | the `noise` bench at typical through `signoff sim`: the complete estimate from the op-amp schematic `cells/ota.spice`, with every term |
| `make layout-png` | remakes `doc/ota_layout.png` and `doc/ladder_core_layout.png` |
| `make plots` | remakes the datasheet curves `doc/response.png`, `doc/thd.png` and `doc/steps.png` from its own tone runs at typical, the model at tt and ss_cold and the record of `make thd-sweep`; `PLOT_STEPS=build/signoff/ladder` takes the start-up, range-step and model records of the last `make signoff` instead of running them again |
| `make thd-sweep` | the transistor THD sweep at 0.25 fc, tt and ss_cold, into `doc/thd_sweep.csv` |
| `make crossings` | the crossing runs, into `doc/crossings_results.rst` |
| `make test` | installs what it uses, runs pytest, prints the pending list, draws the op-amp and the network, runs the KLayout LVS on both, builds ctrl both ways, then `signoff run` on `signoff/ladder.toml`, `signoff/ota.toml` and `signoff/ladder_core.toml` |

`make test` is the test command, and `.ci/run` runs it on a clean clone.
Rows not met yet and parts not built yet are listed with their figures and
reasons in `signoff/pending`, which `make test` prints before the sign-off
runs.

The kit's KLayout deck reads devices only as M, C and R elements, so
`tools/kit_lvs_netlist.awk` rewrites the schematic for it, and
`run_lvs.py` finds its deck only with `PDK_ROOT` unset. The `noise` bench
lists no cell, so signoff runs it under the corners of
`signoff/ladder.toml` and it reads the op-amp's schematic, as the
specification names the noise figure a schematic estimate.

`make crossings` runs the block benches (`clkgen_check`, `bias_check`,
`vref_check`, `opamp`), the loops (`loop_wide`, `loop_narrow`), `pass_wide`,
`startup` and `ota_rail_start` where the supply and temperature ranges
cross and with the passives opposite the transistors, outside CI. Its
corners are in `benches/crossings.toml`, and its last results, from commit
4844cfe with every row met apart from the stretch row on wide-range power,
are in `doc/crossings.rst`. They predate the drawn capacitor network and the
resized `clkgen` output stages, and have not been run since. `make -j2 thd-sweep` runs the whole filter at
0.25 fc in the wide range at tt and ss_cold from 1 Vpp differential output
past the 1 % THD point, outside CI, and writes `doc/thd_sweep.csv`.
