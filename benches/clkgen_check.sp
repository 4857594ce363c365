clkgen_check: two-phase clock into the filter switch gates, 640 and 160 khz

.param period=1.5625u

vsup vdd 0 {vdd}
vown vdd vdd_dut 0
vclk clkx 0 pulse(0 {vdd} {period/4} 2n 2n {period/2-2n} {period})
rclk clkx clk 50
cw_clk clk 0 10f

xdut clk p1 p1d p1db p2 p2d p2db vdd_dut 0 clkgen

* the drawn network as the switch load, its summing nodes at vcmi and every signal at vcmo
vtop top 0 {0.28*vdd}
vmid mid 0 {0.5*vdd}
xcore mid mid top top mid mid top top mid mid top top mid mid p1 p1d p1db p2 p2d p2db mid top vdd 0 ladder_core

* op-amp cmfb switches: 12 nfet w=0.42 l=0.15 and 6 pfet w=0.42 l=0.35 per phase
xl1ca mid p1d mid 0 sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xl1cb mid p1d mid 0 sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xl1cc mid p1db mid vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xl2ca mid p2d mid 0 sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xl2cb mid p2d mid 0 sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xl2cc mid p2db mid vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* clock wiring between clkgen and the network
cw_p1 p1 0 50f
cw_p1d p1d 0 50f
cw_p1db p1db 0 50f
cw_p2 p2 0 50f
cw_p2d p2d 0 50f
cw_p2db p2db 0 50f

* supply charge counter
* the supply current is integrated on a capacitor so that it follows the simulator's own
* integration rule, because integ over the saved samples read 60 % low at 160 khz
fcount 0 qsupply vown 1
ccount qsupply 0 1p
.ic v(qsupply)=0

* trtol is tightened because at the default the 1-2 ns phase edges come out up to twice too
* slow, and above 1.5 the error jumps erratically between corners
.option trtol=1.5

.control
set num_threads=1

* four cycles at each clock, the middle two measured
foreach period 1.5625e-6 6.25e-6
  alterparam period = $period
  reset
  save v(vdd) v(qsupply) v(p1) v(p1d) v(p1db) v(p2) v(p2d) v(p2db)
* the edges set the step, so the quiet stretches may take a quarter period
  let step = $period / 50
  let stop = 4 * $period
  let limit = $period / 4
  tran $&step $&stop 0 $&limit
  let narrow = $period gt 2e-6

  let supply = v(vdd)[0]
  let half = supply / 2
  let low = supply / 10
  let high = supply - low
  let start = 1.5 * $period
  let finish = 3.5 * $period

* average supply power from mid clock-high to mid clock-high, where nothing switches
  let before = -1
  meas tran before find v(qsupply) at=$&start
  let after = -1
  meas tran after find v(qsupply) at=$&finish
  let charge = (after - before) * 1p
  if before < 0 or charge <= 0
    echo "error: no supply charge measured"
    quit 1
  end
  let power = supply * charge / (finish - start)

* crossings at half supply and 10-90 % edges
  let gap = 1
  let delay = 1
  let slowest = 0
  let fastest = 1
  foreach k 1 2
    foreach node p1 p1d p1db p2 p2d p2db
      let up = -1
      meas tran up when v($node)=$&half rise=$k td=$&start
      let down = -1
      meas tran down when v($node)=$&half fall=$k td=$&start
      let rising = -1
      meas tran rising trig v($node) val=$&low rise=$k td=$&start targ v($node) val=$&high rise=$k td=$&start
      let falling = -1
      meas tran falling trig v($node) val=$&high fall=$k td=$&start targ v($node) val=$&low fall=$k td=$&start
      if up < 0 or down < 0 or rising <= 0 or falling <= 0
        echo "error: $node is missing edge $k"
        quit 1
      end
      let {$node}_up = up
      let {$node}_down = down
      if rising > slowest
        let slowest = rising
      end
      if falling > slowest
        let slowest = falling
      end
      if rising < fastest
        let fastest = rising
      end
      if falling < fastest
        let fastest = falling
      end
    end

* last of phase 1 off to first of phase 2 on
    let off = p1_down
    if p1d_down > off
      let off = p1d_down
    end
    if p1db_up > off
      let off = p1db_up
    end
    let on = p2_up
    if p2d_up < on
      let on = p2d_up
    end
    if p2db_down < on
      let on = p2db_down
    end
    if on - off < gap
      let gap = on - off
    end

* last of phase 2 off to first of phase 1 on
    let off = p2_down
    if p2d_down > off
      let off = p2d_down
    end
    if p2db_up > off
      let off = p2db_up
    end
    let on = p1_up
    if p1d_up < on
      let on = p1d_up
    end
    if p1db_down < on
      let on = p1db_down
    end
    if on - off < gap
      let gap = on - off
    end

    if p1d_down - p1_down < delay
      let delay = p1d_down - p1_down
    end
    if p2d_down - p2_down < delay
      let delay = p2d_down - p2_down
    end
  end

  let value = gap * 1e9
  echo "gap_ns = $&value"
  let value = delay * 1e9
  echo "delay_ns = $&value"
  let value = slowest * 1e9
  echo "edge_ns = $&value"
  let value = fastest * 1e9
  echo "edge_fast_ns = $&value"
  let value = power * 1e6
  if narrow
    echo "power_narrow_uw = $&value"
  else
    echo "power_uw = $&value"
  end
  let points = length(time)
  echo "time_points = $&points"
  let value = points / 4
  echo "points_per_cycle = $&value"
end
.endc
.end
