* fa: flip-around sampling network
.subckt fa inp inn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss

* input switches, track
Xinputp inp platep p1 p1b vdd vss bootsw
Xinputn inn platen p1 p1b vdd vss bootsw

* flip switches, hold
Xflipp platep outp p2 p2b vdd vss bootsw
Xflipn platen outn p2 p2b vdd vss bootsw

* output equaliser, track: two switches, one bootstrapped from each output
* A bootstrapped switch is not symmetric: its bottom plate takes charge from its input side and
* gives it back there at turn-off. One switch from outp alone put a 2.8 mV differential kick on the
* outputs at every hold edge, which the loop settled through the slow node-4 mode (offset tail of
* 94 uV at 12 ns, 19 uV at the end of the hold: model bench's offset run, tt, OTA extracted).
* Back to back the two kicks cancel.
Xequalp outp outn p1 p1b vdd vss bootsw
Xequaln outn outp p1 p1b vdd vss bootsw

* sampling capacitors and summing-node resets, a drawn leaf of their own
Xcaps sump sumn platep platen vcmi p1ab vss fa_caps

* estimated wire loads
* Of these routes only the summing nodes' short run from the reset drains to the top plates lies
* inside the drawn fa_caps. The plates' routes to the switches, the summing nodes' to the OTA and
* the outputs are fa's own, so every estimate stays until fa is drawn.
XWPP platep vss cparasitic c=20f
XWPN platen vss cparasitic c=20f
XWSP sump vss cparasitic c=10f
XWSN sumn vss cparasitic c=10f
XWOP outp vss cparasitic c=30f
XWON outn vss cparasitic c=30f

.ends fa
