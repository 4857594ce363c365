drawn op-amp alone: open-loop dc gain in both ranges, bench bias
.include cells/ota.spice

.param ibias=1u

vdd vdd 0 {vdd}
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 {0.28*vdd}

* the op-amp's ib is a pfet diode's pin, so the bench draws its current out of it
iib ib1 0 {ibias}

.include benches/open_loop.inc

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
