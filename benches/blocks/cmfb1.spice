cmfb1 block bench: stage-1 common mode in the sample-and-hold at 20 MS/s, and its recovery from a kick
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.include $ROOT/benches/common/supply.spice
.include $ROOT/benches/common/sha_fixture.spice
xdut inp inn outp outn ph1 ph1a ph2 iref trim0 trim1 trim2 vdd 0 sha
.include $ROOT/benches/common/sha_state.spice
.option method=gear reltol=1e-4

* Common-mode kick 1 ns into the fourth hold (150 to 174 ns): a 0.5 V step with a 150 ps edge
* through 50 ohm and 0.1 pF into each stage-1 output
vkick kick_source 0 pwl(0 0 151n 0 151.15n 0.5)
rkick kick_source kick 50
ckickp kick xdut.o1p 0.1p
ckickn kick xdut.o1n 0.1p

.control
save xdut.o1p xdut.o1n xdut.vref1 xdut.cm1
tran 20p 330n 0 100p

* Each measured value is preset, so one that a meas misses keeps its preset and is not printed.
let common = (v(xdut.o1p)+v(xdut.o1n))/2 - v(xdut.vref1)
let missed = 0
let before = -10
let kicked = -10
let ends = vector(4)
meas tran before find common at=123.5n
let k = 0
repeat 4
  let t_end = 173.5n+50n*k
  let level = -10
  meas tran level find common at=$&t_end
  if level > -9
    let ends[k] = level
  else
    let missed = missed+1
  end
  let k = k+1
end
let peak = -10
let trough = 10
meas tran peak max common from=150n to=174n
meas tran trough min common from=150n to=174n
if before > -9 & missed = 0 & peak > -9 & trough < 9
  let before_mv = before*1e3
  let kick_mv = (peak-before)*1e3
  let residual_mv = abs(ends-before)*1e3
  let kicked_mv = residual_mv[0]
  let next_mv = residual_mv[1]
  let late_mv = vecmax(residual_mv[2,3])
  let recovery_pct = kicked_mv/kick_mv*100
  echo "cm_error_hold_mv = $&before_mv"
  echo "kick_mv = $&kick_mv"
  echo "residual_end_kicked_hold_mv = $&kicked_mv"
  echo "residual_next_hold_mv = $&next_mv"
  echo "residual_later_holds_mv = $&late_mv"
  echo "residual_end_kicked_hold_pct = $&recovery_pct"
end

* ripple of the common mode over the period before the kick
let high = -10
let low = 10
meas tran high max common from=100n to=150n
meas tran low min common from=100n to=150n
if high > -9 & low < 9
  let ripple_mv = (high-low)*1e3
  echo "cm_ripple_pp_mv = $&ripple_mv"
end
.endc
.end
