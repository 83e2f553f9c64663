hold_edge: the first nanoseconds of hold at 20 MS/s, 1 V differential step, default trim code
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
* four warm-up cycles, then the holds from 200 and 250 ns, of opposite levels
echo "warmup = 190e-9" > hold_edge.setup
tran 10p 275n 0 50p
let itail1 = v(xdut.itail1)
let n4cm = (v(xdut.xota.n4p) + v(xdut.xota.n4n))/2
let sumcm = (v(xdut.sump) + v(xdut.sumn))/2
wrdata hold_edge.txt v(ph1) v(ph2) itail1 n4cm sumcm
.endc
.end
