bias_check: range steps into op-amp diode loads

* supply ramp, then range steps down and up
vsup vdd 0 pwl(0 0 10u {vdd})
vown vdd vdd_dut 0
vrange range 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0 80u 0 80.002u {vdd})
iref vdd ibias pwl(0 0 10u 1u)

xdut ibias range ib1 ib2 ib3 vdd_dut 0 bias

* op-amp bias inputs
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vam1 load1 ib1 0
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vam2 load2 ib2 0
xload3 load3 load3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vam3 load3 ib3 0

* second copy with two outputs held at the ends of the pin range
iref_pin vdd ibias_pin pwl(0 0 10u 1u)
xpin ibias_pin range pin_low pin_high pin_load vdd 0 bias
vpin_low pin_low 0 0.6
vpin_high pin_high 0 1.4
xload_pin load_pin load_pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vam_pin load_pin pin_load 0

.control
set num_threads=1
* gear, because trapezoidal ringing in the wire-load currents swamps the ammeters
option method=gear
tran 20n 120u 0 20n

* window averages come from the running integral, so no meas is involved
let slot = vector(length(time))
let k30 = vecmax((time le 30u) * slot)
let k40 = vecmax((time le 40u) * slot)
let k70 = vecmax((time le 70u) * slot)
let k80 = vecmax((time le 80u) * slot)
let k110 = vecmax((time le 110u) * slot)
let k120 = vecmax((time le 120u) * slot)
if k120 < k110 + 100 or k40 < k30 + 100 or k80 < k70 + 100
  echo "bias_check_bad_time_base = 1"
  quit 1
end
let span_wide1 = time[k40] - time[k30]
let span_narrow = time[k80] - time[k70]
let span_wide2 = time[k120] - time[k110]

let wide1 = vector(3)
let narrow = vector(3)
let wide2 = vector(3)
let start = 0
let settle = 0
let n = 0
foreach meter vam1 vam2 vam3
  let current = i($meter)
  let charge = integ(current)
  let wide1[n] = (charge[k40] - charge[k30]) / span_wide1
  let narrow[n] = (charge[k80] - charge[k70]) / span_narrow
  let wide2[n] = (charge[k120] - charge[k110]) / span_wide2

* last sample outside a 1 % band, after the supply ramp and after each step
  let outside = abs(current - wide1[n]) gt (0.01 * wide1[n])
  let last = vecmax(time * (time lt 40u) * outside) - 10u
  if last > start
    let start = last
  end
  let outside = abs(current - narrow[n]) gt (0.01 * narrow[n])
  let last = vecmax(time * (time gt 40u) * (time lt 80u) * outside) - 40u
  if last > settle
    let settle = last
  end
  let outside = abs(current - wide2[n]) gt (0.01 * wide2[n])
  let last = vecmax(time * (time gt 80u) * outside) - 80u
  if last > settle
    let settle = last
  end
  let n = n + 1
end

let charge = integ(i(vown))
let idd = (charge[k40] - charge[k30]) / span_wide1

* forced pins against the loaded pin of the same copy
let charge = integ(i(vam_pin))
let load_wide = (charge[k40] - charge[k30]) / span_wide1
let load_narrow = (charge[k80] - charge[k70]) / span_narrow
let charge = integ(-i(vpin_low))
let low_wide = (charge[k40] - charge[k30]) / span_wide1
let low_narrow = (charge[k80] - charge[k70]) / span_narrow
let charge = integ(-i(vpin_high))
let high_wide = (charge[k40] - charge[k30]) / span_wide1
let high_narrow = (charge[k80] - charge[k70]) / span_narrow
let pin_error = abs(low_wide - load_wide) / load_wide
let other = abs(high_wide - load_wide) / load_wide
if other > pin_error
  let pin_error = other
end
let other = abs(low_narrow - load_narrow) / load_narrow
if other > pin_error
  let pin_error = other
end
let other = abs(high_narrow - load_narrow) / load_narrow
if other > pin_error
  let pin_error = other
end

* report
let ua = 1e6
let n = 0
while n < 3
  let value = wide1[n] * ua
  echo "ib_wide_ua = $&value"
  let value = wide2[n] * ua
  echo "ib_wide_ua = $&value"
  let value = narrow[n] * ua
  echo "ib_narrow_ua = $&value"
  let value = narrow[n] / wide1[n]
  echo "ratio = $&value"
  let n = n + 1
end
let value = settle * ua
echo "settle_us = $&value"
let value = start * ua
echo "start_us = $&value"
* leakage of a few pa is rounded to 0.1 na
let value = floor(idd * 1e10 + 0.5) / 1e4
echo "idd_ua = $&value"
let value = low_wide * ua
echo "ib_pin_low_wide_ua = $&value"
let value = high_wide * ua
echo "ib_pin_high_wide_ua = $&value"
let value = low_narrow * ua
echo "ib_pin_low_narrow_ua = $&value"
let value = high_narrow * ua
echo "ib_pin_high_narrow_ua = $&value"
let value = pin_error * 100
echo "pin_error_pct = $&value"
.endc
.end
