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

* sampling capacitors, bottom plate on the driven side
XCSP sump platep cap_cmim w=25.8u l=25.8u  ; 1.0 pF
XCSN sumn platen cap_cmim w=25.8u l=25.8u  ; 1.0 pF

* summing-node reset to vcmi, opened by p1a ahead of the input switches
* The n-wells sit on vcmi, not vdd, so the reset devices have no body effect at the 0.75 V source.
XRSP sump p1ab vcmi vcmi sg13_lv_pmos w=40u l=0.13u ng=8  ; Ron*W 14 kohm*um at |Vgs| 0.65 (ss_cold tables less 70 mV): 350 ohm, 0.35 ns with 1 pF
XRSN sumn p1ab vcmi vcmi sg13_lv_pmos w=40u l=0.13u ng=8  ; as XRSP

* estimated wire loads
XWPP platep vss cparasitic c=20f
XWPN platen vss cparasitic c=20f
XWSP sump vss cparasitic c=10f
XWSN sumn vss cparasitic c=10f
XWOP outp vss cparasitic c=30f
XWON outn vss cparasitic c=30f

.ends fa
