op-amp block: open-loop gain and bandwidth, slew and quiescent current, both ranges
.include cells/ladder.spice

.param wide=1
.param period={1/(160k + wide*480k)}

vdd vdd 0 {vdd}
iref vdd ibias 1u
vrange rangex 0 {wide*vdd}
rrange rangex range 50
xbias ibias range ib1 ib2 ib3 vdd 0 bias
xref vdd 0 vcmo vcmi vref

* third bias output, loaded as an op-amp loads it
xload load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vload load ib3 0

.include benches/cmfb_phases.inc

.include benches/open_loop.inc

* output-stage current from a bench copy of the output nfet, its gate and
* drain held at the levels of xa's through b sources, which load nothing
bcg copygate 0 v = v(xa.an)
bcd copysupply 0 v = v(op)
vcopy copysupply copydrain 0
xcopy copydrain copygate 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

.param step_cycles=30
vddt vddt 0 {vdd}
.include benches/unity_inverter.inc

.control
foreach range 1 0
  alterparam wide = $range
  reset
  set name = wide
  if $range = 0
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

  * class-ab bias: sink headroom and output-stage quiescent current
  let sink_mv = 1000*v(xa.vbp2)
  let out_iq = 1e6*i(vcopy)
  echo "sink_vds_{$name}_mv = $&sink_mv"
  echo "out_iq_{$name}_ua = $&out_iq"
  destroy all

  * open-loop gain, unity-gain frequency and phase there
  ac dec 20 1 100meg
  let gain = (v(op) - v(on))/(v(gp) - v(gn))
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  let dc_db = gain_db[0]
  echo "dc_gain_db = $&dc_db"
  meas ac unity when gain_db=0 fall=1
  if unity < 1k
    echo "error: no unity-gain crossing in the $name range"
    set failed
  end
  meas ac unity_deg find gain_deg at=unity
  let gbw_mhz = unity/1e6
  let margin = 180 + unity_deg
  echo "gbw_{$name}_mhz = $&gbw_mhz"
  echo "# $name: $&margin deg at the unity-gain frequency with unity feedback and the load above"
  destroy all

  * slew from 20 to 80 % of a 1 v differential output step after 30 cycles, supply current
  * over cycles 20 to 30 with the cmfb clocked
  let tper = 1/(160e3 + $range*480e3)
  let tstep = tper/100
  let t20 = 20*tper
  let t30 = 30*tper
  let t34 = 34*tper
  let t36 = 36*tper
  tran $&tstep $&t36
  meas tran idd avg i(vddt) from=$&t20 to=$&t30
  let iq = -1e6*idd
  if iq <= 0
    echo "error: no supply current in the $name range"
    set failed
  end
  echo "iq_{$name}_ua = $&iq"
  let swing = v(top) - v(ton)
  meas tran start_level find swing at=$&t30
  meas tran end_level find swing at=$&t34
  let first = start_level + 0.2*(end_level - start_level)
  let second = start_level + 0.8*(end_level - start_level)
  meas tran t_first when swing=$&first cross=1 from=$&t30
  meas tran t_second when swing=$&second cross=1 from=$&t30
  if abs(end_level - start_level) < 0.9 or t_second <= t_first
    echo "error: no 1 V output step in the $name range"
    set failed
  end
  let slew = 0.5*0.6*abs(end_level - start_level)/(t_second - t_first)/1e6
  echo "slew_{$name}_v_us = $&slew"
  let cm_end = 0.5*(v(top)[length(time) - 1] + v(ton)[length(time) - 1]) - v(vcmo)[length(time) - 1]
  let settle_mv = 1000*cm_end
  echo "# $name: inverter output common mode $&settle_mv mV from vcmo at the end"
  let points = length(time)
  echo "time_points = $&points"
  destroy all
end
if $?failed
  echo "error: an operating-point or measurement check failed"
  quit 1
end
.endc
.end
