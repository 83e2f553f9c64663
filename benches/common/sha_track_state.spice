* track-phase DC state of the bootstrapped switches of xdut, for a .noise frozen in track
* Their gates sit on the bootstrap capacitor alone, so each gets 3.3 Mohm from about 0.84 vdd
* above its input, as in sha_state.spice. The path opens in the hold state (track=0), where the
* keepers hold these gates at vss.
egateinpstate gateinpstate 0 vol='v(inp) + 0.84*vdd'
rgateinpstate gateinpstate xdut.xfa.xinputp.gate {3.3e6+(1-track)*1e15} noisy=0
egateinnstate gateinnstate 0 vol='v(inn) + 0.84*vdd'
rgateinnstate gateinnstate xdut.xfa.xinputn.gate {3.3e6+(1-track)*1e15} noisy=0
egateeqpstate gateeqpstate 0 vol='v(outp) + 0.84*vdd'
rgateeqpstate gateeqpstate xdut.xfa.xequalp.gate {3.3e6+(1-track)*1e15} noisy=0
egateeqnstate gateeqnstate 0 vol='v(outn) + 0.84*vdd'
rgateeqnstate gateeqnstate xdut.xfa.xequaln.gate {3.3e6+(1-track)*1e15} noisy=0
