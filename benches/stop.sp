stopband tone at 2.2 fc, wide then narrow range
.include cells/ladder.spice
.include benches/ctrl_cosim.inc

.param fs=640k
.param wide=1
.param period={1/fs}
.param tone={11*fs/160}
.param amplitude=0.25

vdd vdd 0 {vdd}
iref vdd ibias 1u
vclk clkx 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clkx clk 50
vrange rangex 0 {wide*vdd}
rrange rangex range 50

* reset released a quarter period after an edge, so that the first edge to see it is known
vrst rstx 0 pwl(0 0 {2.25*period} 0 {2.25*period+2n} {vdd})
rrst rstx rst_n 50

vinp sp 0 sin(0.9 {amplitude} {tone})
vinn sn 0 sin(0.9 {-amplitude} {tone})
rinp sp inp 500
rinn sn inn 500

xdut inp inn outp outn clk range rst_n ready ibias vdd 0 ladder
cready ready 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

* KLU instead of the default sparse solver: the same power to 0.01 uW at about
* three quarters of the time (25-cycle pass_wide at tt with ctrl, 2026-12-23)
.option klu

.control
save v(outp) v(outn) v(vdd) v(ready) v(xdut.range_sync)
set wr_singlescale
set wr_vecnames

* 160 settling cycles and 160 measured, 11 tone periods
tran 31.25n 500u
let points = length(time)
echo "time_points = $&points"
* the co-simulated ctrl: clock edges from the reset release to ready, and moves
* of the synchronised range once the synchroniser has passed the pin
let half = 0.5*v(vdd)
let ready_low = v(ready) lt half
let ready_at = vecmax(ready_low*time)
let ready_cycles = floor((ready_at - 2.25*1.5625e-6)/1.5625e-6) + 1
echo "ready_cycles = $&ready_cycles"
let sync_high = v(xdut.range_sync) gt half
let last = length(time) - 1
let settled = time[1,last] gt 10*1.5625e-6
let range_moves = floor(mean(abs(sync_high[1,last] - sync_high[0,last-1])*settled)*last + 0.5)
echo "range_moves = $&range_moves"
wrdata wide.txt v(outp) v(outn)

alterparam fs=160k
alterparam wide=0
reset
tran 125n 2m
let points = length(time)
echo "time_points = $&points"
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
wrdata narrow.txt v(outp) v(outn)
.endc
.end
