loop: flip-around loop gain in hold at every trim code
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

* hold state against a short hold transient, with the input at its common mode
alterparam vstep = 0
reset
op
print v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23) > hold_op.txt
tran 20p 273.5n 0 100p
wrdata hold_tran.txt v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23)
destroy all

* per code: the DFC operating point, then Middlebrook's voltage and current injections
echo "code gm4 gds4 margin n4p n4n outp outn" > dfc.txt
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam loop_v = 1
  alterparam loop_i = 0
  reset
  op
  let gm4 = 0
  let gds4 = 0
  let margin = 1
  foreach unit xup0 xup1 xup2 xup3 xup4 xup5 xup6 xup7 xup8 xup9 xup10 xun0 xun1 xun2 xun3 xun4 xun5 xun6 xun7 xun8 xun9 xun10
    let gm4 = gm4 + @n.xdut.xota.{$unit}.xmn.nsg13_lv_nmos[gm]
    let gds4 = gds4 + @n.xdut.xota.{$unit}.xmn.nsg13_lv_nmos[gds] + @n.xdut.xota.{$unit}.xmp.nsg13_lv_pmos[gds]
    let current = @n.xdut.xota.{$unit}.xmn.nsg13_lv_nmos[ids]
    if current > 1e-6
      let driver = @n.xdut.xota.{$unit}.xmn.nsg13_lv_nmos[vds] - @n.xdut.xota.{$unit}.xmn.nsg13_lv_nmos[vdss]
      let load = abs(@n.xdut.xota.{$unit}.xmp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xota.{$unit}.xmp.nsg13_lv_pmos[vdss])
      if driver < margin
        let margin = driver
      end
      if load < margin
        let margin = load
      end
    end
  end
  let n4p = v(xdut.xota.n4p)
  let n4n = v(xdut.xota.n4n)
  let vop = v(outp)
  let von = v(outn)
  echo "$code $&gm4 $&gds4 $&margin $&n4p $&n4n $&vop $&von" >> dfc.txt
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
