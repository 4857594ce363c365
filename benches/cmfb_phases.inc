* cmfb phases, 2 ns edges through 50 ohm: sample on p1, share on p2
vp1 p1x 0 pulse(0 {vdd} {0.02*period} 2n 2n {0.5*period-0.04*period-4n} {period})
vp2 p2x 0 pulse(0 {vdd} {0.52*period} 2n 2n {0.5*period-0.04*period-4n} {period})
vp1b p1bx 0 pulse({vdd} 0 {0.02*period} 2n 2n {0.5*period-0.04*period-4n} {period})
vp2b p2bx 0 pulse({vdd} 0 {0.52*period} 2n 2n {0.5*period-0.04*period-4n} {period})
rp1 p1x p1 50
rp2 p2x p2 50
rp1b p1bx p1b 50
rp2b p2bx p2b 50
