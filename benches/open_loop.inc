* open loop: 1 gohm level-shifted feedback sets the operating point, 1 uf
* couples the test signal, so the loop is open above 1 mhz / 1000; the cmfb
* is frozen in its sharing phase
xa gp gn op on op on ib1 vcmo 0 vdd vdd 0 vdd 0 ota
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

* worst in-filter load: output pin and the integrating capacitor of op-amp 1
clap op 0 2p
clan on 0 2p
cfap op 0 6p
cfan on 0 6p
