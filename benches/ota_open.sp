drawn op-amp alone: open-loop dc gain in both ranges, bench bias
.include cells/ota.spice

.param ibias=1u

vdd vdd 0 {vdd}
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 {0.28*vdd}

* ib is the pfet diode's pin, so the bench draws its current out of it
iib ib 0 {ibias}

* cmfb frozen in its sharing phase
xa gp gn op on op on ib vcmo 0 vdd vdd 0 vdd 0 ota

* open loop: 1 gohm level-shifted feedback sets the operating point, 1 uf
* couples the test signal, so the loop is open above 1 mhz / 1000
vac sp 0 dc 0 ac 0.5
vacn sn 0 dc 0 ac -0.5
csp sp gp 1u
csn sn gn 1u
bfp fp 0 v = v(op) - v(vcmo) + v(vcmi)
bfn fn 0 v = v(on) - v(vcmo) + v(vcmi)
rfp fp gn 1g
rfn fn gp 1g
bmp mp 0 v = v(op) - v(vcmo) + v(xa.vbcm)
bmn mn 0 v = v(on) - v(vcmo) + v(xa.vbcm)
rmp mp xa.ctrl 1g
rmn mn xa.ctrl 1g

* output pin and the integrating capacitor of op-amp 1
clap op 0 2p
clan on 0 2p
cfap op 0 5.6p
cfan on 0 5.6p

.control
foreach current 1u 0.25u
  alterparam ibias = $current
  reset
  set name = wide
  if $current = 0.25u
    set name = narrow
  end

  * operating point
  op
  foreach node op on
    let offset_mv = 1000*(v($node) - v(vcmo))
    if abs(offset_mv) > 20
      echo "error: $node is $&offset_mv mV from vcmo in the $name range"
      set failed
    end
  end
  foreach node gp gn
    let offset_mv = 1000*(v($node) - v(vcmi))
    if abs(offset_mv) > 20
      echo "error: $node is $&offset_mv mV from vcmi in the $name range"
      set failed
    end
  end
  destroy all

  ac dec 20 1 100meg
  let gain_db = db((v(op) - v(on))/(v(gp) - v(gn)))
  let dc_db = gain_db[0]
  echo "dc_gain_db = $&dc_db"
  echo "# $name: $&dc_db dB at 1 Hz"
  destroy all
end
if $?failed
  echo "error: an operating-point check failed"
  quit 1
end
.endc
.end
