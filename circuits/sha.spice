* front sample-and-hold, top level
.subckt sha inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd vss

* clocks and bias
xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf
xbias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd vss bias

* flip-around network and amplifier
* sump faces the amplifier's inverting input, so the flipped capacitor closes a negative loop
xfa inp inn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss fa
xota sumn sump outp outn o1p o1n cm1 cm23 vref1 itail1 itail2 en1 en1b en2 en2b en4 en4b p1 p1b vdd vss ota

* common-mode loops
xcmfb1 o1p o1n cm1 vref1 vb1 p1 p1b p2 p2b vdd vss cmfb1
xcmfb23 outp outn cm23 vcmo vb23 p1 p1b p2 p2b vdd vss cmfb23

* estimated wire loads
xwires o1p o1n cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 vss sha_wires
.ends sha

* estimated wire loads between the blocks (fa carries its own)
.subckt sha_wires o1p o1n cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 vss
* The stage-1 outputs take no estimate: their wiring lies inside the drawn OTA, and its
* extraction carries it.
xwcm1 cm1 vss cparasitic c=10f
xwcm23 cm23 vss cparasitic c=10f
xwp1 p1 vss cparasitic c=60f
xwp1b p1b vss cparasitic c=60f
xwp1a p1a vss cparasitic c=20f
xwp1ab p1ab vss cparasitic c=20f
xwp2 p2 vss cparasitic c=50f
xwp2b p2b vss cparasitic c=50f
xwvcmi vcmi vss cparasitic c=20f
xwvref1 vref1 vss cparasitic c=20f
xwvcmo vcmo vss cparasitic c=20f
xwitail1 itail1 vss cparasitic c=20f
xwitail2 itail2 vss cparasitic c=20f
.ends sha_wires
