* the top level of circuits/sha.spice with probe sources where the benches break a loop
* Keep the instance lines equal to sha.spice. The probes are zero at DC unless vos is set,
* which adds a differential input offset; the ac parameters select the injection of each run.
.param vos=0 loop_v=0 loop_i=0 cm1_v=0 cm1_i=0 cm23_v=0 cm23_i=0
.subckt sha_probed inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd vss
xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf
xbias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd vss bias
xfa inp inn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss fa
xota amp_inp amp_inn outp outn o1p o1n amp_cm1 amp_cm23 vref1 itail1 itail2 en1 en1b en2 en2b en4 en4b p1 p1b vdd vss ota
xcmfb1 o1p o1n cm1 vref1 vb1 p1 p1b p2 p2b vdd vss cmfb1
xcmfb23 outp outn cm23 vcmo vb23 p1 p1b p2 p2b vdd vss cmfb23

* differential loop probe between the summing nodes and the amplifier inputs
vprobep amp_inp sumn dc {vos/2} ac {loop_v/2}
vproben amp_inn sump dc {-vos/2} ac {-loop_v/2}
iprobep vss amp_inp dc 0 ac {loop_i/2}
iproben vss amp_inn dc 0 ac {-loop_i/2}

* common-mode loop probes at the amplifier's control pins
vprobecm1 amp_cm1 cm1 dc 0 ac {cm1_v}
iprobecm1 vss amp_cm1 dc 0 ac {cm1_i}
vprobecm23 amp_cm23 cm23 dc 0 ac {cm23_v}
iprobecm23 vss amp_cm23 dc 0 ac {cm23_i}

xwires o1p o1n cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 vss sha_wires
.ends sha_probed
