ota_ol: open-loop differential gain of the OTA alone in hold, its neighbours as schematic
.include $ROOT/circuits/clkbuf.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/bootsw.spice
.include $ROOT/circuits/fa_caps.spice
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/cmfb1.spice
.include $ROOT/circuits/cmfb23.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice

* the amplifier with its neighbours as in the top level, its inputs taken out to the bench
.subckt ota_open ampp ampn sinp sinn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd vss
xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf
xbias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd vss bias
xfa sinp sinn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss fa
xota ampp ampn outp outn o1p o1n cm1 cm23 vref1 itail1 itail2 en1 en1b en2 en2b en4 en4b p1 p1b vdd vss ota
xcmfb1 o1p o1n cm1 vref1 vb1 p1 p1b p2 p2b vdd vss cmfb1
xcmfb23 outp outn cm23 vcmo vb23 p1 p1b p2 p2b vdd vss cmfb23
xwires o1p o1n cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi vref1 vcmo itail1 itail2 vss sha_wires
.ends ota_open
.include $ROOT/circuits/sha.spice

* amplifier inputs at vcmi with a differential ac drive
xdut ampp ampn inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 ota_open
einp ampp_dc 0 xdut.vcmi 0 1
einn ampn_dc 0 xdut.vcmi 0 1
vacp ampp ampp_dc dc 0 ac 0.5
vacn ampn ampn_dc dc 0 ac -0.5
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* hold state against a short hold transient, with the input at its common mode
* Only the amplifier's ports are compared, because an extracted layout keeps no inner net for certain.
alterparam vstep = 0
reset
op
print v(xdut.o1p) v(xdut.o1n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23) > hold_op.txt
tran 20p 273.5n 0 100p
wrdata hold_tran.txt v(xdut.o1p) v(xdut.o1n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23)
destroy all

ac dec 20 100 20g
let gain = v(outp) - v(outn)
wrdata ol.txt gain
.endc
.end
