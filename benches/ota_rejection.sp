drawn op-amp in closed loop as in the filter: supply and input common mode to differential output
.include cells/ota.spice

.param ibias=1u
.param supply=0 common=0
.param cks_level=0

* vcmo and vcmi follow the supply as the dividers of vref do
vdd vdd 0 dc {vdd} ac {supply}
evcmo vcmo 0 vdd 0 0.5
evcmi vcmi 0 vdd 0 0.28

* the op-amp's ib is a pfet diode's pin, so the bench draws its current out of it
iib ib 0 {ibias}

* cmfb frozen in one phase, as the loop benches freeze the clocks
bcks cks 0 v = {cks_level}*v(vdd)
bcksb cksb 0 v = (1 - {cks_level})*v(vdd)
bckt ckt 0 v = (1 - {cks_level})*v(vdd)
bcktb cktb 0 v = {cks_level}*v(vdd)

xa gp gn op on op on ib vcmo cks cksb ckt cktb vdd 0 ota

* the worst integrator around it: 4 pF in, 6 pF back, 2 pF pin loads
vin sin 0 dc 0 ac {common}
cinp sin gp 4p
cinn sin gn 4p
cfbp op gn 6p
cfbn on gp 6p
clp op 0 2p
cln on 0 2p

* bench-only dc paths, 1 gohm with the levels that the switches would hold
bfp fp 0 v = v(op) - v(vcmo) + v(vcmi)
bfn fn 0 v = v(on) - v(vcmo) + v(vcmi)
rfp fp gn 1g
rfn fn gp 1g
bmp mp 0 v = v(op) - v(vcmo) + v(xa.vbcm)
bmn mn 0 v = v(on) - v(vcmo) + v(xa.vbcm)
rmp mp xa.ctrl 1g
rmn mn xa.ctrl 1g

.control
foreach current 1u 0.25u
  set name = wide
  set fc = 20k
  if $current = 0.25u
    set name = narrow
    set fc = 5k
  end
  foreach phase 0 1
    alterparam ibias = $current
    alterparam cks_level = $phase
    alterparam supply = 0
    alterparam common = 0
    reset

    * operating point
    op
    foreach node op on
      let offset_mv = 1000*(v($node) - v(vcmo))
      if abs(offset_mv) > 20
        echo "error: $node is $&offset_mv mV from vcmo in the $name range, phase $phase"
        set failed
      end
    end
    destroy all

    * supply, then input common mode, to the differential output at fc; every
    * phase and range is printed, and the rows judge each
    foreach source supply common
      alterparam supply = 0
      alterparam common = 0
      alterparam $source = 1
      reset
      ac lin 1 $fc $fc
      let gain = mag(v(op) - v(on))
      if gain <= 0
        echo "error: no differential output from the $source in the $name range, phase $phase"
        set failed
        let gain = 1e-30
      end
      let rejection = -db(gain)
      echo "# $name phase $phase: $source to differential output -$&rejection dB at $fc"
      echo "{$source}_rejection_db = $&rejection"
      destroy all
    end
  end
end
if $?failed
  echo "error: an operating-point or ac check failed"
  quit 1
end
.endc
.end
