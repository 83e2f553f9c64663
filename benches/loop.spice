loop: flip-around loop gain in hold at every trim code
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/sha_probed.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha_probed
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4

* The differential loop is open at DC in the hold state, so an operating point can latch at a
* rail; a guess at the output common mode steers each code's operating point to the held state.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* hold state against a short hold transient, with the input at its common mode
alterparam vstep = 0
reset
op
print v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23) > hold_op.txt
tran 20p 273.5n 0 100p
wrdata hold_tran.txt v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23)
destroy all

* per code: supply current and node 4 at the operating point, then Middlebrook's voltage and
* current injections. The DFC units carry the only current that the code changes, so the supply
* current shows gm4 by nets alone, which an extracted OTA keeps.
echo "code supply n4p n4n outp outn" > dfc.txt
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam loop_v = 1
  alterparam loop_i = 0
  reset
  op
  let supply = -i(vdd)
  let n4p = v(xdut.xota.n4p)
  let n4n = v(xdut.xota.n4n)
  let vop = v(outp)
  let von = v(outn)
  echo "$code $&supply $&n4p $&n4n $&vop $&von" >> dfc.txt
  ac dec 20 10k 20g
  let tv = -(v(xdut.sumn) - v(xdut.sump)) / (v(xdut.amp_inp) - v(xdut.amp_inn))
  wrdata loop{$code}_v.txt tv
  destroy all

  alterparam loop_v = 0
  alterparam loop_i = 1
  reset
  ac dec 20 10k 20g
  let into_a = i(v.xdut.vprobep) - i(v.xdut.vproben)
  let ti = into_a / (1 - into_a)
  wrdata loop{$code}_i.txt ti
  destroy all
end
.endc
.end
