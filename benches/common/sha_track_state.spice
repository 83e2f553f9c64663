* track-phase DC state of the bootstrapped switches of xdut, for a .noise frozen in track
* Their gates sit on the bootstrap capacitor alone, so each gets 1 Gohm to about 0.9 vdd above its input.
egateinpstate gateinpstate 0 vol='v(inp) + 0.9*vdd'
rgateinpstate gateinpstate xdut.xfa.xinputp.gate 1g
egateinnstate gateinnstate 0 vol='v(inn) + 0.9*vdd'
rgateinnstate gateinnstate xdut.xfa.xinputn.gate 1g
egateeqstate gateeqstate 0 vol='v(outp) + 0.9*vdd'
rgateeqstate gateeqstate xdut.xfa.xequal.gate 1g
