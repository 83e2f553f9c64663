* hold-phase DC state of the floating nodes of xdut
* Each node gets a resistor from the level its switched capacitors hold. The summing nodes take
* 1 Gohm, so their pole stays at a fraction of a hertz, far below the noise band. The control
* nodes and the bootstrapped gates take 10 Mohm, because the gate leakage of the devices on them
* (about 0.2 nA on cm1) moves a node by hundreds of mV through 1 Gohm. Every time constant is
* microseconds or more, so a transient of a few cycles runs on the real switched capacitors.

* summing nodes: the plates' common mode less the charge sampled across Cs (input common mode
* less vcmi). Both take the same level, so the differential loop stays open at DC.
esumstate sumstate 0 vol='(v(xdut.xfa.platep)+v(xdut.xfa.platen))/2 - (v(inp)+v(inn))/2 + v(xdut.vcmi)'
rsumpstate sumstate xdut.sump 1g
rsumnstate sumstate xdut.sumn 1g

* stage-1 control: sensed common mode plus vb1 - vref1
ecm1state cm1state 0 vol='(v(xdut.o1p)+v(xdut.o1n))/2 + v(xdut.vb1) - v(xdut.vref1)'
rcm1state cm1state xdut.cm1 10meg

* output control: sensed common mode plus vb23 - vcmo
ectlstate ctlstate 0 vol='(v(outp)+v(outn))/2 + v(xdut.vb23) - v(xdut.vcmo)'
rctlstate ctlstate xdut.xcmfb23.ctl 10meg

* flip switches, gates bootstrapped about 0.9 vdd above their plates
* The path opens when the DC state is the track one (track=1).
egatepstate gatepstate 0 vol='v(xdut.xfa.platep) + 0.9*vdd'
rgatepstate gatepstate xdut.xfa.xflipp.gate {1e7+track*1e15}
egatenstate gatenstate 0 vol='v(xdut.xfa.platen) + 0.9*vdd'
rgatenstate gatenstate xdut.xfa.xflipn.gate {1e7+track*1e15}
