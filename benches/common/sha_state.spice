* hold-phase DC state of the floating nodes of xdut
* Each node gets a resistor from the level its switched capacitors hold. The summing nodes take
* 100 Mohm, a pole near 1.6 kHz at the bottom of the noise band; through 1 Gohm the input pair's
* gate leakage let the operating point find a second state at ss_cold, with the summing nodes at
* 0.34 V and stage 1 off. The control nodes and the bootstrapped gates take 3.3 Mohm, because the
* gate leakage of the devices on them (0.2 nA on cm1 at tt, 0.7 nA at ff_hot) moves a node by
* hundreds of mV through 1 Gohm. Their time constants are about 2 us, so a transient of a few
* cycles runs on the real switched capacitors. The paths stand for refresh and bootstrap circuits
* that hold these nodes in the real circuit, so they make no noise of their own (noisy=0).

* summing nodes, at their reset level
* Tying them to the plates' common mode instead would close a common-mode loop through Cs at DC,
* which a 24 ns hold never sees; it has a loop gain of -6600 here and loses the operating point.
rsumpstate xdut.sump xdut.vcmi 100meg noisy=0
rsumnstate xdut.sumn xdut.vcmi 100meg noisy=0

* stage-1 control: sensed common mode plus vb1 - vref1
ecm1state cm1state 0 vol='(v(xdut.o1p)+v(xdut.o1n))/2 + v(xdut.vb1) - v(xdut.vref1)'
rcm1state cm1state xdut.cm1 3.3meg noisy=0

* output control: sensed common mode plus vb23 - vcmo
ectlstate ctlstate 0 vol='(v(outp)+v(outn))/2 + v(xdut.vb23) - v(xdut.vcmo)'
rctlstate ctlstate xdut.xcmfb23.ctl 3.3meg noisy=0

* flip switches, gates bootstrapped about 0.84 vdd above their plates (the extracted bootsw's
* block bench gives 0.82 to 0.86 vdd at a 0.6 V input over tt, the crossings and ff)
* The path opens when the DC state is the track one (track=1).
egatepstate gatepstate 0 vol='v(xdut.xfa.platep) + 0.84*vdd'
rgatepstate gatepstate xdut.xfa.xflipp.gate {3.3e6+track*1e15} noisy=0
egatenstate gatenstate 0 vol='v(xdut.xfa.platen) + 0.84*vdd'
rgatenstate gatenstate xdut.xfa.xflipn.gate {3.3e6+track*1e15} noisy=0
