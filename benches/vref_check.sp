vref_check: divider levels, current and settling after a supply ramp

vsup vdd 0 dc {vdd} pwl(0 0 20u {vdd})
vown vdd vdd_dut 0
xdut vdd_dut 0 vcmo vcmi vref

* test current for the decoupling check, open in the transient
iprobe 0 vcmo dc 0 ac 0
iprobe_cmi 0 vcmi dc 0 ac 0

.control
set num_threads=1
tran 50n 120u 0 50n

* final values from the last 10 us
let slot = vector(length(time))
let k110 = vecmax((time le 110u) * slot)
let k120 = vecmax((time le 120u) * slot)
if k120 < k110 + 100
  echo "vref_check_bad_time_base = 1"
  quit 1
end
let span = time[k120] - time[k110]
let charge = integ(v(vcmo))
let vcmo_final = (charge[k120] - charge[k110]) / span
let charge = integ(v(vcmi))
let vcmi_final = (charge[k120] - charge[k110]) / span
let charge = integ(i(vown))
let idd = (charge[k120] - charge[k110]) / span
let supply = v(vdd)[k120]

* last sample more than 1 mv from final, counted from the end of the ramp
let outside = abs(v(vcmo) - vcmo_final) gt 1m
let settle = vecmax(time * outside) - 20u
if settle < 0
  let settle = 0
end

* report
let value = vcmo_final
echo "vcmo_v = $&value"
let value = vcmi_final
echo "vcmi_v = $&value"
* round to 1e-4 % so that an exact ratio prints 0 rather than 1e-11
let value = floor((vcmo_final / (0.5 * supply) - 1) * 1e6 + 0.5) / 1e4
echo "vcmo_error_pct = $&value"
let value = floor((vcmi_final / (0.28 * supply) - 1) * 1e6 + 0.5) / 1e4
echo "vcmi_error_pct = $&value"
let value = idd * 1e6
echo "idd_ua = $&value"
let value = settle * 1e6
echo "settle_us = $&value"

* decoupling from the impedance at 10 mhz, one node at a time
alter iprobe ac = 1
ac lin 1 10meg 10meg
let value = 1e12 / (2 * pi * 10meg * abs(imag(v(vcmo))))
echo "cap_vcmo_pf = $&value"
alter iprobe ac = 0
alter iprobe_cmi ac = 1
ac lin 1 10meg 10meg
let value = 1e12 / (2 * pi * 10meg * abs(imag(v(vcmi))))
echo "cap_vcmi_pf = $&value"
.endc
.end
