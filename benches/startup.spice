startup: power-up from discharged capacitors at 5 MS/s
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice

* supply and reference ramp together from zero over 200 ns
vdd vdd 0 pwl(0 0 200n {vdd})
iref 0 iref pwl(0 0 200n 10u)
rref iref 0 1meg

.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
alterparam period = 200n
reset
tran 10p 1.3u 0 100p uic
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let outcm = (v(outp) + v(outn))/2 - v(xdut.vcmo)
wrdata startup.txt vout vin v(ph1) v(ph2) outcm
.endc
.end
