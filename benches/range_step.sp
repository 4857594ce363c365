range switch with the input at zero: range up, clock up, clock down, range down
.include cells/ladder.spice
.include benches/ctrl_cosim.inc

.param slow=6.25u
.param fast=1.5625u

* step times; each clock change is made at a rising edge
.param t1=1000u
.param t2=1600u
.param t3=1750u
.param t4=2350u
.param t_end=2950u

vdd vdd 0 {vdd}
iref vdd ibias 1u

* narrow to wide: raise range, then speed the clock up
* wide to narrow: slow the clock down, then lower range
* each clock runs only while it is in force, so that its edges alone set breakpoints
vslow1 slow1 0 pulse(0 1 0 2n 2n {slow/2-2n} {slow} {t2/slow})
vfast fast1 0 pulse(0 1 {t2} 2n 2n {fast/2-2n} {fast} {(t3-t2)/fast})
vslow2 slow2 0 pulse(0 1 {t3} 2n 2n {slow/2-2n} {slow})
bclk clkx 0 v = {vdd}*(v(slow1) + v(fast1) + v(slow2))
rclk clkx clk 50
vrange rangex 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t4} {vdd} {t4+2n} 0)
rrange rangex range 50

* reset released after two slow clock periods
vrst rstx 0 pwl(0 0 {2*slow} 0 {2*slow+2n} {vdd})
rrst rstx rst_n 50

* input at zero
vin sin 0 0.9
rinp sin inp 500
rinn sin inn 500

xdut inp inn outp outn clk range rst_n ready ibias vdd 0 ladder
cready ready 0 10f
cloadp outp 0 2p
cloadn outn 0 2p

* KLU instead of the default sparse solver: the same power to 0.01 uW at about
* three quarters of the time (25-cycle pass_wide at tt with ctrl, 2026-12-23)
.option klu

.control
save v(outp) v(outn) v(vdd) v(ready) v(xdut.range_sync) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.xo1.vbp2) v(xdut.xo2.vbp2) v(xdut.xo3.vbp2)
tran 125n 2950u

let cm1 = 0.5*(v(xdut.u1p) + v(xdut.u1n)) - v(xdut.vcmo)
let cm2 = 0.5*(v(xdut.u2p) + v(xdut.u2n)) - v(xdut.vcmo)
let cm3 = 0.5*(v(outp) + v(outn)) - v(xdut.vcmo)
let bias1 = v(xdut.ib1)
let bias2 = v(xdut.ib2)
let bias3 = v(xdut.ib3)
let stack1 = v(xdut.xo1.vbp2)
let stack2 = v(xdut.xo2.vbp2)
let stack3 = v(xdut.xo3.vbp2)
let flag = v(ready)

* common mode and ready for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata steps.txt cm1 cm2 cm3 flag

* bias references: narrow after 160 settling cycles, wide at the end of the
* fast dwell; each sample is 10 ns before a rising clock edge
let narrow_at = 1000e-6 - 10e-9
let wide_at = 1750e-6 - 10e-9
foreach node bias1 bias2 bias3 stack1 stack2 stack3
  meas tran narrow_$node find $node at=$&narrow_at
  meas tran wide_$node find $node at=$&wide_at
end

* 64 cycles of the clock in force after each step
let step_at = vector(4)
let step_at[0] = 1000e-6 + 64*6.25e-6 - 10e-9
let step_at[1] = 1600e-6 + 64*1.5625e-6 - 10e-9
let step_at[2] = 1750e-6 + 64*6.25e-6 - 10e-9
let step_at[3] = 2350e-6 + 64*6.25e-6 - 10e-9
foreach step 0 1 2 3
  let at = step_at[$step]
  foreach node cm1 cm2 cm3
    meas tran cm_value find $node at=$&at
    let error = 1000*abs(cm_value)
    echo "cm_error_mv = $&error"
  end
  foreach node bias1 bias2 bias3 stack1 stack2 stack3
    meas tran bias_value find $node at=$&at
    if $step = 3
      let error = 1000*abs(bias_value - narrow_$node)
    else
      let error = 1000*abs(bias_value - wide_$node)
    end
    echo "bias_error_mv = $&error"
  end
end

* ctrl: clock edges from each change of the synchronised range to the rise of ready
let half = 0.5*v(vdd)
let ready_low = v(ready) lt half
let sync_low = v(xdut.range_sync) lt half
let up = (time ge 1000e-6)*(time lt 1600e-6)
let down = time ge 2350e-6
let sync_up_at = vecmax(sync_low*up*time)
let ready_up_at = vecmax(ready_low*up*time)
let sync_down_at = vecmax((1 - sync_low)*down*time)
let ready_down_at = vecmax(ready_low*down*time)
let ready_after_change = floor((ready_up_at - sync_up_at)/6.25e-6 + 0.5)
echo "ready_after_change = $&ready_after_change"
let ready_after_change = floor((ready_down_at - sync_down_at)/6.25e-6 + 0.5)
echo "ready_after_change = $&ready_after_change"

let points = length(time)
let cycles = 544
let per_cycle = points/cycles
echo "time_points = $&points"
echo "points_per_cycle = $&per_cycle"
.endc
.end
