offset: held output with the input at its common mode, one mismatch sample a run
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
alterparam vstep = 0
reset
tran 10p 180n 0 100p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata offset.txt vout vin v(ph1) v(ph2)
.endc
.end
