hold_offset: 1 V step at 20 MS/s with +15 mV and -15 mV at the amplifier input, default code
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/sha_probed.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha_probed
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
echo "warmup = 300e-9" > hold.setup
foreach offset 15m -15m
  alterparam vos = $offset
  reset
  tran 10p 580n 0 100p
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  let o1 = v(xdut.o1p) - v(xdut.o1n)
  let o2 = v(xdut.xota.o2p) - v(xdut.xota.o2n)
  wrdata offset{$offset}.txt vout vin v(ph1) v(ph2) o1 o2
  destroy all
end
.endc
.end
