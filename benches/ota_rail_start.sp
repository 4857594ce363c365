op-amp rail start: output common mode back to vcmo from 0.3 V and from vdd - 0.3 V, both ranges
.include cells/ladder.spice

.param wide=1
.param high=0
.param period={1/(160k + wide*480k)}
.param start={0.3 + high*(vdd - 0.6)}

vdd vdd 0 {vdd}
iref vdd ibias 1u
vrange rangex 0 {wide*vdd}
rrange rangex range 50
xbias ibias range ib1 ib2 ib3 vdd 0 bias
xref vdd 0 vcmo vcmi vref

* spare bias outputs, loaded as an op-amp loads them
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.include benches/cmfb_phases.inc

* unity-gain inverter with the load of op-amp 1 in the filter
xa sp sn outp outn outp outn ib1 vcmo p1 p1b p2 p2b vdd 0 ota
vin in 0 0
rinp in inp 500
rinn in inn 500
cinp inp sp 2p
cinn inn sn 2p
cfp outp sn 2p
cfn outn sp 2p
clp outp 0 2p
cln outn 0 2p
cip outp 0 6p
cin outn 0 6p

* the operating point holds both outputs at the start level, with the summing
* nodes at vcmi and the cmfb control at its balance level vbcm, so c1 and c2
* store the whole common-mode error and the dcmfb alone must remove it
rsp sp vcmi 1g
rsn sn vcmi 1g
rctrl xa.ctrl xa.vbcm 1g
.ic v(outp)={start} v(outn)={start}

.control
save v(vdd) v(outp) v(outn) v(vcmo) v(vcmi) v(sp) v(sn) v(xa.ctrl) v(xa.vbcm)
set wr_singlescale
set wr_vecnames
let cycles = 48
foreach range 1 0
  foreach side 0 1
    alterparam wide = $range
    alterparam high = $side
    reset
    set name = wide
    if $range = 0
      set name = narrow
    end
    set start = low
    if $side = 1
      set start = high
    end

    let period = 1/(160e3 + $range*480e3)
    let tstep = period/50
    let stop_time = cycles*period
    tran $&tstep $&stop_time

    * start state, since a failed operating point would go on as a transient one
    let level = 0.3 + $side*(v(vdd)[0] - 0.6)
    let out_error = 1000*max(abs(v(outp)[0] - level), abs(v(outn)[0] - level))
    let sum_error = 1000*max(abs(v(sp)[0] - v(vcmi)[0]), abs(v(sn)[0] - v(vcmi)[0]))
    let ctrl_error = 1000*abs(v(xa.ctrl)[0] - v(xa.vbcm)[0])
    if out_error > 10 or sum_error > 20 or ctrl_error > 20
      echo "error: $name $start start: outputs $&out_error mV from the start level, summing nodes $&sum_error mV from vcmi, control $&ctrl_error mV from vbcm"
      set failed
    end

    * the summing nodes follow the output common mode through cf, so they end
    * off vcmi and the op-amp's input common mode differs between the starts
    let last = length(time) - 1
    let sum_end = 1000*(0.5*(v(sp)[last] + v(sn)[last]) - v(vcmi)[last])
    echo "# $name $start start: summing nodes $&sum_end mV from vcmi at the end"

    let cm = 0.5*(v(outp) + v(outn)) - v(vcmo)
    wrdata {$name}_{$start}.txt cm
    let points = length(time)
    let per_cycle = points/cycles
    echo "time_points = $&points"
    echo "points_per_cycle = $&per_cycle"
    destroy all
  end
end
if $?failed
  quit 1
end
.endc
.end
