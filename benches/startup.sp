supply ramp with the clock running, wide then narrow range
.include cells/ladder.spice
.include benches/ctrl_cosim.inc

.param fs=640k
.param wide=1
.param period={1/fs}
.param ramp=20u

* supply, reference current and clock all follow the ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias pwl(0 0 {ramp} 1u)
vphase phase 0 pulse(0 1 0 2n 2n {period/2-2n} {period})
bclk clkx 0 v = v(vdd)*v(phase)
rclk clkx clk 50
brange rangex 0 v = {wide}*v(vdd)
rrange rangex range 50

* reset held through the supply ramp and released at its end
vrelease release 0 pwl(0 0 {ramp} 0 {ramp+2n} 1)
brst rstx 0 v = v(vdd)*v(release)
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
save v(outp) v(outn) v(ready) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmo) v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.xo1.vbp2) v(xdut.xo2.vbp2) v(xdut.xo3.vbp2)
set wr_singlescale
set wr_vecnames
foreach range 1 0
  set name = wide
  if $range = 0
    set name = narrow
    alterparam fs=160k
    alterparam wide=0
    reset
  end

  * 200 cycles after the ramp
  let period = 1/(160e3 + $range*480e3)
  let stop_time = 20e-6 + 201*period
  let tstep = period/50
  tran $&tstep $&stop_time

  * common mode of each op-amp against vcmo, which only the divider sets;
  * bias inputs and class-ab stacks of the op-amps against their own last value
  let last = length(time) - 1
  let cm1 = 0.5*(v(xdut.u1p) + v(xdut.u1n)) - v(xdut.vcmo)
  let cm2 = 0.5*(v(xdut.u2p) + v(xdut.u2n)) - v(xdut.vcmo)
  let cm3 = 0.5*(v(outp) + v(outn)) - v(xdut.vcmo)
  let bias1 = v(xdut.ib1) - v(xdut.ib1)[last]
  let bias2 = v(xdut.ib2) - v(xdut.ib2)[last]
  let bias3 = v(xdut.ib3) - v(xdut.ib3)[last]
  let stack1 = v(xdut.xo1.vbp2) - v(xdut.xo1.vbp2)[last]
  let stack2 = v(xdut.xo2.vbp2) - v(xdut.xo2.vbp2)[last]
  let stack3 = v(xdut.xo3.vbp2) - v(xdut.xo3.vbp2)[last]
  let flag = v(ready)
  let points = length(time)
  echo "time_points = $&points"
  wrdata {$name}.txt cm1 cm2 cm3 bias1 bias2 bias3 stack1 stack2 stack3 flag
  destroy all
end
.endc
.end
