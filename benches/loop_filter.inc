.param phase1=1
.param vdm1=0 vcm1=0 idm1=0 icm1=0
.param vdm2=0 vcm2=0 idm2=0 icm2=0
.param vdm3=0 vcm3=0 idm3=0 icm3=0

vdd vdd 0 {vdd}
iref vdd ibias 1u
vrange rangex 0 {wide*vdd}
rrange rangex range 50

* frozen clock phases
vp1 p1 0 {phase1*vdd}
vp1d p1d 0 {phase1*vdd}
vp1db p1db 0 {(1-phase1)*vdd}
vp2 p2 0 {(1-phase1)*vdd}
vp2d p2d 0 {(1-phase1)*vdd}
vp2db p2db 0 {phase1*vdd}

* input at its common mode through the source resistance
vin sin 0 0.9
rinp sin inp 500
rinn sin inn 500

* the filter as in ladder, each op-amp's loop broken at its outputs; the cmfb
* senses the far side of the break, so that one break opens every path
xbias ibias range ib1 ib2 ib3 vdd 0 bias
xref vdd 0 vcmo vcmi vref
xo1 g1p g1n o1p o1n u1p u1n ib1 vcmo p1d p1db p2d p2db vdd 0 ota
xo2 g2p g2n o2p o2n u2p u2n ib2 vcmo p2d p2db p1d p1db vdd 0 ota
xo3 g3p g3n o3p o3n outp outn ib3 vcmo p1d p1db p2d p2db vdd 0 ota
xcore inp inn g1p g1n u1p u1n g2p g2n u2p u2n g3p g3n outp outn p1 p1d p1db p2 p2d p2db vcmo vcmi vdd 0 ladder_core
cloadp outp 0 2p
cloadn outn 0 2p

* probes: series voltage and shunt current injection at each output pair,
* differential or common mode
vk1p o1p u1p dc 0 ac {0.5*vdm1 + 0.5*vcm1}
vk1n o1n u1n dc 0 ac {-0.5*vdm1 + 0.5*vcm1}
ik1p 0 u1p dc 0 ac {0.5*idm1 + 0.5*icm1}
ik1n 0 u1n dc 0 ac {-0.5*idm1 + 0.5*icm1}
vk2p o2p u2p dc 0 ac {0.5*vdm2 + 0.5*vcm2}
vk2n o2n u2n dc 0 ac {-0.5*vdm2 + 0.5*vcm2}
ik2p 0 u2p dc 0 ac {0.5*idm2 + 0.5*icm2}
ik2n 0 u2n dc 0 ac {-0.5*idm2 + 0.5*icm2}
vk3p o3p outp dc 0 ac {0.5*vdm3 + 0.5*vcm3}
vk3n o3n outn dc 0 ac {-0.5*vdm3 + 0.5*vcm3}
ik3p 0 outp dc 0 ac {0.5*idm3 + 0.5*icm3}
ik3n 0 outn dc 0 ac {-0.5*idm3 + 0.5*icm3}

* bench-only dc paths: 1 gohm across each integrating capacitor and each
* cmfb capacitor, in series with the level that capacitor holds
bh1p h1p 0 v = v(u1p) - v(vcmo) + v(vcmi)
bh1n h1n 0 v = v(u1n) - v(vcmo) + v(vcmi)
rh1p h1p g1n 1g
rh1n h1n g1p 1g
bh2p h2p 0 v = v(u2p) - v(vcmo) + v(vcmi)
bh2n h2n 0 v = v(u2n) - v(vcmo) + v(vcmi)
rh2p h2p g2n 1g
rh2n h2n g2p 1g
bh3p h3p 0 v = v(outp) - v(vcmo) + v(vcmi)
bh3n h3n 0 v = v(outn) - v(vcmo) + v(vcmi)
rh3p h3p g3n 1g
rh3n h3n g3p 1g
bm1p m1p 0 v = v(u1p) - v(vcmo) + v(xo1.vbcm)
bm1n m1n 0 v = v(u1n) - v(vcmo) + v(xo1.vbcm)
rm1p m1p xo1.ctrl 1g
rm1n m1n xo1.ctrl 1g
bm2p m2p 0 v = v(u2p) - v(vcmo) + v(xo2.vbcm)
bm2n m2n 0 v = v(u2n) - v(vcmo) + v(xo2.vbcm)
rm2p m2p xo2.ctrl 1g
rm2n m2n xo2.ctrl 1g
bm3p m3p 0 v = v(outp) - v(vcmo) + v(xo3.vbcm)
bm3n m3n 0 v = v(outn) - v(vcmo) + v(xo3.vbcm)
rm3p m3p xo3.ctrl 1g
rm3n m3n xo3.ctrl 1g

.control
foreach phase 1 0
  foreach amp 1 2 3
    alterparam phase1 = $phase
    alterparam vdm$amp = 0
    alterparam vcm$amp = 0
    alterparam idm$amp = 0
    alterparam icm$amp = 0
    reset

    * operating point: outputs at vcmo, summing nodes at vcmi
    op
    foreach node o1p o1n o2p o2n o3p o3n
      let offset_mv = 1000*(v($node) - v(vcmo))
      if abs(offset_mv) > 20
        echo "error: $node is $&offset_mv mV from vcmo in phase $phase"
        set failed
      end
    end
    foreach node g1p g1n g2p g2n g3p g3n
      let offset_mv = 1000*(v($node) - v(vcmi))
      if abs(offset_mv) > 20
        echo "error: $node is $&offset_mv mV from vcmi in phase $phase"
        set failed
      end
    end
    destroy all

    * differential (1) and common-mode (2) loops, voltage then current injection
    foreach mode 1 2
      set name = dm
      if $mode = 2
        set name = cm
      end
      alterparam v{$name}{$amp} = 1
      reset
      ac dec 40 10 1g
      if $mode = 1
        if $amp = 3
          let vu = v(outp) - v(outn)
        else
          let vu = v(u{$amp}p) - v(u{$amp}n)
        end
        let tv = -(v(o{$amp}p) - v(o{$amp}n))/vu
      else
        if $amp = 3
          let vu = v(outp) + v(outn)
        else
          let vu = v(u{$amp}p) + v(u{$amp}n)
        end
        let tv = -(v(o{$amp}p) + v(o{$amp}n))/vu
      end
      set vplot = $curplot
      alterparam v{$name}{$amp} = 0
      alterparam i{$name}{$amp} = 1
      reset
      ac dec 40 10 1g
      if $mode = 1
        let io = i(vk{$amp}p) - i(vk{$amp}n)
      else
        let io = i(vk{$amp}p) + i(vk{$amp}n)
      end
      let ti = -io/(io + 1)
      let tv = {$vplot}.tv
      alterparam i{$name}{$amp} = 0

      let loop = (tv*ti - 1)/(tv + ti + 2)
      let loop_db = db(loop)
      let loop_deg = 180/pi*cph(loop)
      let ref_deg = 360*floor((loop_deg[0] + 180)/360)
      if $mode = 2
        if real(loop[0]) <= 0
          echo "error: common-mode return ratio of op-amp $amp at 10 Hz is not negative feedback"
          set failed
        end
      end
      meas ac cross when loop_db=0 fall=1
      meas ac cross_deg find loop_deg at=cross
      let margin = 180 + cross_deg - ref_deg
      let cross_mhz = cross/1e6
      if $mode = 1
        echo "pm_deg = $&margin"
        echo "loop_mhz = $&cross_mhz"
      else
        echo "cm_pm_deg = $&margin"
      end
      echo "# op-amp $amp phase $phase $name: crossover $&cross_mhz MHz, margin $&margin deg"
      destroy all
    end
  end
end
if $?failed
  echo "error: an operating-point or loop check failed"
  quit 1
end
.endc
.end
