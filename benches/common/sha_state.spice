* hold-phase DC state of the switched-capacitor nodes of xdut
* Each floating node gets 1 Gohm to the level its refresh converges to. The time constants are
* tens of microseconds, so a transient of a few cycles runs on the real switched capacitors.

* summing nodes, reset to vcmi in track
rsump xdut.sump xdut.vcmi 1g
rsumn xdut.sumn xdut.vcmi 1g

* stage-1 control: sensed common mode plus vb1 - vref1
ecm1state cm1state 0 vol='(v(xdut.o1p)+v(xdut.o1n))/2 + v(xdut.vb1) - v(xdut.vref1)'
rcm1state cm1state xdut.cm1 1g

* output control: sensed common mode plus vb23 - vcmo
ectlstate ctlstate 0 vol='(v(outp)+v(outn))/2 + v(xdut.vb23) - v(xdut.vcmo)'
rctlstate ctlstate xdut.xcmfb23.ctl 1g

* flip switches, gates bootstrapped about 0.9 vdd above their plates
egatepstate gatepstate 0 vol='v(xdut.xfa.platep) + 0.9*vdd'
rgatepstate gatepstate xdut.xfa.xflipp.gate 1g
egatenstate gatenstate 0 vol='v(xdut.xfa.platen) + 0.9*vdd'
rgatenstate gatenstate xdut.xfa.xflipn.gate 1g
