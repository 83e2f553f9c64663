noise: output noise in hold from .noise, plus the sampled noise from a .noise frozen in track
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.include $ROOT/benches/common/sha_state.spice
.include $ROOT/benches/common/sha_track_state.spice

* differential voltage across the sampling capacitors, which the flip carries to the output
* The sensing is switched off in the hold state, where it stops the operating point converging.
esamplep samplep 0 xdut.xfa.platep xdut.sump {track}
esample sample samplep xdut.xfa.platen xdut.sumn {-track}
.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
echo "low_hz = 1e3" > noise.setup
echo "high_hz = 1e10" >> noise.setup

* hold state against a short hold transient, with the input at its common mode
* The transient runs at the default code alone, as in the loop bench, because the code changes
* only the current of the switched DFC units and node 4 stays put.
alterparam vstep = 0
reset
op
print v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23) > hold_op.txt
tran 20p 273.5n 0 100p
wrdata hold_tran.txt v(xdut.o1p) v(xdut.o1n) v(xdut.xota.o2p) v(xdut.xota.o2n) v(outp) v(outn) v(xdut.cm1) v(xdut.cm23)
destroy all

* hold: the amplifier and switches seen at the output, at every code the tester may pick
foreach code 1 2 3 4 5 6
  alterparam code = $code
  reset
  noise v(outp,outn) vinp dec 20 1k 10g 1
  setplot noise1
  wrdata hold_noise_{$code}.txt onoise_spectrum
  set filetype=ascii
  write hold_devices_{$code}.raw
  destroy all
end

* track: the noise sampled onto the capacitors, which the code does not change
alterparam code = 3
alterparam track = 1
reset
noise v(sample) vinp dec 20 1k 10g
setplot noise1
wrdata track_noise.txt onoise_spectrum
.endc
.end
