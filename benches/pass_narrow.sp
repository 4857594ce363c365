passband tone, narrow range: gain at 0.25 fc, supply power
.include cells/ladder.spice
.include benches/ctrl_cosim.inc

.param fs=160k
.param period={1/fs}
.param tone={fs/128}
.param amplitude=0.25
.param cycles=288

vdd vdd 0 {vdd}
iref vdd ibias 1u
vclk clkx 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clkx clk 50
vrange rangex 0 0
rrange rangex range 50

* reset released a quarter period after an edge, so that the first edge to see it is known
vrst rstx 0 pwl(0 0 {2.25*period} 0 {2.25*period+2n} {vdd})
rrst rstx rst_n 50

* 1 vpp differential at the output, from 1 kohm differential
vinp sp 0 sin(0.9 {amplitude} {tone})
vinn sn 0 sin(0.9 {-amplitude} {tone})
rinp sp inp 500
rinn sn inn 500

xdut inp inn outp outn clk range rst_n ready ibias vdd 0 ladder
cready ready 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

.tran 125n 1.8m

* KLU instead of the default sparse solver: the same power to 0.01 uW at about
* three quarters of the time (25-cycle pass_wide at tt with ctrl, 2026-12-23)
.option klu

.control
save v(outp) v(outn) v(vdd) i(vdd) v(ready) v(xdut.range_sync)
run

* supply power over the measured record, 160 to 288 cycles
* This is the analog blocks' power. The bridges of the co-simulated ctrl draw nothing from
* vdd, and ctrl_cells prints the logic's own.
let supply = -v(vdd)*i(vdd)
meas tran pavg avg supply from=1m to=1.8m
if pavg <= 0
  echo "error: no supply power measured"
  quit 1
end
let power = pavg*1e6
echo "power_uw = $&power"

* the co-simulated ctrl: clock edges from the reset release to ready, and moves
* of the synchronised range once the synchroniser has passed the pin
let half = 0.5*v(vdd)
let ready_low = v(ready) lt half
let ready_at = vecmax(ready_low*time)
let ready_cycles = floor((ready_at - 2.25*6.25e-6)/6.25e-6) + 1
echo "ready_cycles = $&ready_cycles"
let sync_high = v(xdut.range_sync) gt half
let last = length(time) - 1
let settled = time[1,last] gt 10*6.25e-6
let range_moves = floor(mean(abs(sync_high[1,last] - sync_high[0,last-1])*settled)*last + 0.5)
echo "range_moves = $&range_moves"

let points = length(time)
let per_cycle = points/288
echo "time_points = $&points"
echo "points_per_cycle = $&per_cycle"

set wr_singlescale
set wr_vecnames
wrdata out.txt v(outp) v(outn)
.endc
.end
