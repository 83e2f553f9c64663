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

* hold-edge kick cancel
* The input switches' turn-off puts about 30 fC on each plate while the plate and its floating
* summing node form an island of about 0.2 pF, so both summing nodes fell by about 150 mV before
* the flip switches closed and the stage-1 tail reference wound up by 55 to 130 mV. A copy of p1b,
* delayed past the turn-off by three inverters, returns the same charge through 28 fF on each
* plate, and like the switch's own charge it scales with vdd. The summing nodes float all the
* while, so the sampled charge and the held value do not change. At the start of track the
* falling edge comes after the input switches have closed, and its charge goes to the source.
XKA1N kick_a p1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small load on p1
XKA1P kick_a p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; three times XKA1N
XKA2N kick_b kick_a vss vss sg13_lv_nmos w=0.5u l=0.5u  ; long, for the delay
XKA2P kick_b kick_a vdd vdd sg13_lv_pmos w=1.5u l=0.5u  ; long, for the delay
XKA3N kick kick_b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drives the two cancel capacitors
XKA3P kick kick_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; three times XKA3N
XKCP platep kick cap_cmim w=4.3u l=4.3u  ; 28 fF: 1.2 V returns about 30 fC to the plate island
XKCN platen kick cap_cmim w=4.3u l=4.3u  ; as XKCP

* sampling capacitors and summing-node resets, a drawn leaf of their own
Xcaps sump sumn platep platen vcmi p1ab vss fa_caps

* estimated wire loads of fa's own routes between its drawn leaves
* The floorplan puts fa_caps (55.8 x 42.0 um) under the OTA's input pair on the axis, the input
* and flip switches (bootsw, 38.2 x 28.7 um) beside it on either side, and the equalisers at the
* OTA's outputs. At 0.15 fF/um for Metal3 with its neighbours, 0.2 fF/um for a shielded run: each
* plate about 60 um from its two switches to the bottom plate, each summing node about 40 um
* shielded to the OTA's input, each output about 120 um from the OTA to its flip switch and
* equaliser. What lies inside the drawn leaves comes from their extraction.
XWPP platep vss cparasitic c=10f
XWPN platen vss cparasitic c=10f
XWSP sump vss cparasitic c=8f
XWSN sumn vss cparasitic c=8f
XWOP outp vss cparasitic c=20f
XWON outn vss cparasitic c=20f
XWK kick vss cparasitic c=6f  ; 40 um from the cancel's inverters beside fa_caps to both of its capacitors

.ends fa
