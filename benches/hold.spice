hold: 1 V differential step at 20 and 5 MS/s, default trim code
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
echo "warmup = 300e-9" > hold.setup
echo "warmup_slow = 300e-9" >> hold.setup

* 20 MS/s: six warm-up cycles, then four samples
tran 10p 580n 0 100p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let o1 = v(xdut.o1p) - v(xdut.o1n)
wrdata hold20.txt vout vin v(ph1) v(ph2) o1
destroy all

* the same at half the maximum step, for the numerical resolution
tran 5p 580n 0 50p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let o1 = v(xdut.o1p) - v(xdut.o1n)
wrdata hold20_half.txt vout vin v(ph1) v(ph2) o1
destroy all

* 5 MS/s: warm-up, then three samples
alterparam period=200n
reset
tran 10p 900n 0 100p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let o1 = v(xdut.o1p) - v(xdut.o1n)
wrdata hold5.txt vout vin v(ph1) v(ph2) o1
.endc
.end
