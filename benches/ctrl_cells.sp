ctrl on the kit's cells: ready counts, output edges and supply power of the logic
.include build/ctrl/ctrl.spice
.include benches/edge_points.inc

.param slow=6.25u
.param fast=1.5625u

* rst_n released inside a clock phase, then range up at t1 with the clock sped up
* at t2, clock slowed down at t3 and range down at t4
.param release={2.37*slow}
.param t1={155.3*slow}
.param t2={160*slow}
.param t3={t2+96*fast}
.param t4={t3+3.6*slow}

* the logic on its own supply, the bias block on the filter's
vlogic vdd_logic 0 {vdd}
vdd vdd 0 {vdd}
iref vdd ibias 1u

* each clock runs only while it is in force, so that its edges alone set breakpoints
vslow1 slow1 0 pulse(0 1 0 2n 2n {slow/2-2n} {slow} {t2/slow})
vfast fast1 0 pulse(0 1 {t2} 2n 2n {fast/2-2n} {fast} {(t3-t2)/fast})
vslow2 slow2 0 pulse(0 1 {t3} 2n 2n {slow/2-2n} {slow})
bclk clkx 0 v = {vdd}*(v(slow1) + v(fast1) + v(slow2))
rclk clkx clk 50
xedges1 edge_points clock_period={slow} count={t2/slow}
xedges2 edge_points start={t2} clock_period={fast} count={(t3-t2)/fast}
xedges3 edge_points start={t3} clock_period={slow}
vrange rangex 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t4} {vdd} {t4+2n} 0)
rrange rangex range 50
vrst rstx 0 pwl(0 0 {release} 0 {release+2n} {vdd})
rrst rstx rst_n 50

* loads as in the ladder: the bias block with its wire load on range_sync, op-amp
* bias diodes on its outputs, and 10 ff on ready
xctrl clk rst_n range range_sync ready vdd_logic 0 ctrl
xbias ibias range_sync ib1 ib2 ib3 vdd 0 bias
cw_range_sync range_sync 0 10f
cready ready 0 10f
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 125n 1612.5u

.option klu

.control
save v(clk) v(range_sync) v(ready) v(vdd_logic) i(vlogic)
run

let half = 0.5*v(vdd_logic)[0]
let low = 0.1*v(vdd_logic)[0]
let high = 0.9*v(vdd_logic)[0]
let last = length(time) - 1

* rising clock edges by the first time point above half supply; an edge belongs to a
* window that ends 100 ns after ready rises, which is past its own clock edge and far
* short of the next
let clk_high = v(clk) gt half
let rises = (clk_high[1,last] - clk_high[0,last-1]) gt 0
let edge_time = time[1,last]
let margin = 100n

* reset release to the rise of ready
let start = 2.37*6.25u
meas tran ready_reset when v(ready)=$&half rise=1
let in_window = (edge_time gt start)*(edge_time le ready_reset + margin)
let count = floor(mean(rises*in_window)*last + 0.5)
echo "ready_after_reset = $&count"

* range up: from the rise of range_sync to the next rise of ready
meas tran range_up when v(range_sync)=$&half rise=1
meas tran ready_up when v(ready)=$&half rise=2
let in_window = (edge_time gt range_up + margin)*(edge_time le ready_up + margin)
let count = floor(mean(rises*in_window)*last + 0.5)
echo "ready_after_change = $&count"

* range down
meas tran range_down when v(range_sync)=$&half fall=1
meas tran ready_down when v(ready)=$&half rise=3
let in_window = (edge_time gt range_down + margin)*(edge_time le ready_down + margin)
let count = floor(mean(rises*in_window)*last + 0.5)
echo "ready_after_change = $&count"

* output edges, 10 to 90 %, and the delay from the clock edge that moved range_sync
meas tran range_rise trig v(range_sync) val=$&low rise=1 targ v(range_sync) val=$&high rise=1
meas tran range_fall trig v(range_sync) val=$&high fall=1 targ v(range_sync) val=$&low fall=1
meas tran ready_rise trig v(ready) val=$&low rise=1 targ v(ready) val=$&high rise=1
meas tran ready_fall trig v(ready) val=$&high fall=1 targ v(ready) val=$&low fall=1
let from = range_up - margin
meas tran clock_up when v(clk)=$&half rise=1 from=$&from
let from = range_down - margin
meas tran clock_down when v(clk)=$&half rise=1 from=$&from
let value = range_rise*1e9
echo "range_rise_ns = $&value"
let value = range_fall*1e9
echo "range_fall_ns = $&value"
let value = ready_rise*1e9
echo "ready_rise_ns = $&value"
let value = ready_fall*1e9
echo "ready_fall_ns = $&value"
let value = (range_up - clock_up)*1e9
echo "range_delay_ns = $&value"
let value = (range_down - clock_down)*1e9
echo "range_delay_ns = $&value"

* supply power of the logic over 16 whole periods of each clock, away from any change of
* range or ready
let supply = -v(vdd_logic)*i(vlogic)
let from = 136.25*6.25u
let to = from + 16*6.25u
meas tran narrow_power avg supply from=$&from to=$&to
let from = 160*6.25u + 70.25*1.5625u
let to = from + 16*1.5625u
meas tran wide_power avg supply from=$&from to=$&to
let value = narrow_power*1e6
echo "logic_power_narrow_uw = $&value"
let value = wide_power*1e6
echo "logic_power_wide_uw = $&value"

let points = length(time)
let per_cycle = points/330
echo "time_points = $&points"
echo "points_per_cycle = $&per_cycle"
.endc
.end
