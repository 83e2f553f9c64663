cmloop: common-mode loops of stage 1 and of stages 2 and 3, in hold at every trim code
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

* per code: the operating point, then both loops, each broken at its control pin by Middlebrook's
* voltage and current injections. The code switches DFC units between o2 and node 4, which both
* loops' paths cross. At DC the units load node 4 alone, so each code's operating point must
* agree with the hold transient at the default code.
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam cm23_i = 0
  reset
  op
  print v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23) > hold_op{$code}.txt
  destroy all

  * stage-1 loop, broken at cm1
  alterparam cm1_v = 1
  reset
  ac dec 20 1k 20g
  let tv = -v(xdut.cm1) / v(xdut.amp_cm1)
  wrdata cm1_v{$code}.txt tv
  destroy all
  alterparam cm1_v = 0
  alterparam cm1_i = 1
  reset
  ac dec 20 1k 20g
  let into_a = i(v.xdut.vprobecm1)
  let ti = into_a / (1 - into_a)
  wrdata cm1_i{$code}.txt ti
  destroy all

  * output loop, broken at cm23
  alterparam cm1_i = 0
  alterparam cm23_v = 1
  reset
  ac dec 20 1k 20g
  let tv = -v(xdut.cm23) / v(xdut.amp_cm23)
  wrdata cm23_v{$code}.txt tv
  destroy all
  alterparam cm23_v = 0
  alterparam cm23_i = 1
  reset
  ac dec 20 1k 20g
  let into_a = i(v.xdut.vprobecm23)
  let ti = into_a / (1 - into_a)
  wrdata cm23_i{$code}.txt ti
  destroy all
end
.endc
.end
