step_mismatch: 1 V differential step at 20 MS/s, default trim code, one mismatch sample a run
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

* four warm-up cycles, then four samples
tran 10p 430n 0 100p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata step.txt vout vin v(ph1) v(ph2)
.endc
.end
