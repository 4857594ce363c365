* breakpoints after each clock edge for ctrl's kit flip-flops
* With only the clock source's corners, ngspice crosses the switching of the clock buffer
* and of the flip-flops' latches in one step of 0.5 to 1.4 ns, and a latch can settle in
* the wrong state. The corners of these sources, 1, 1.5, 2.5 and 3 ns after each edge
* starts, keep the step short while they switch, 1.1 to 2.9 ns after it from ff_hot to
* ss_cold. They drive nothing.
.subckt edge_points start=0 clock_period=1u count=0
vnear near 0 pulse(0 1 {start+1n} 0.5n 0.5n {clock_period/2-0.5n} {clock_period} {count})
vfar far 0 pulse(0 1 {start+2.5n} 0.5n 0.5n {clock_period/2-0.5n} {clock_period} {count})
rnear near 0 1k
rfar far 0 1k
.ends
