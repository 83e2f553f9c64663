power: supply current at 20 MS/s and code 7, which bounds every code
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
alterparam code = 7
reset
tran 10p 300n 0 100p
wrdata power.txt i(vdd) v(ph1) v(ph2)
.endc
.end
