* unity-gain inverter for slew and supply current on vddt, cmfb clocked; the
* step comes step_cycles periods in, and the 1 gohm paths only set the first
* operating point
xt tp tn top ton top ton ib2 vcmo p1 p1b p2 p2b vddt 0 ota
vstep stp 0 pwl(0 0 {step_cycles*period+0.26*period} 0 {step_cycles*period+0.26*period+2n} 0.5)
vstepn stn 0 pwl(0 0 {step_cycles*period+0.26*period} 0 {step_cycles*period+0.26*period+2n} -0.5)
rsp stp sxp 500
rsn stn sxn 500
csxp sxp tp 2p
csxn sxn tn 2p
cftp top tn 2p
cftn ton tp 2p
btp ftp 0 v = v(top) - v(vcmo) + v(vcmi)
btn ftn 0 v = v(ton) - v(vcmo) + v(vcmi)
rtp ftp tn 1g
rtn ftn tp 1g
bmtp mtp 0 v = v(top) - v(vcmo) + v(xt.vbcm)
bmtn mtn 0 v = v(ton) - v(vcmo) + v(xt.vbcm)
rmtp mtp xt.ctrl 1g
rmtn mtn xt.ctrl 1g
cltp top 0 2p
cltn ton 0 2p
