bootsw block bench: transient on-resistance, turn-on and turn-off, device stress, off feedthrough
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Vground vss 0 0

* clocks through clkbuf from 50 ohm sources, 20 MS/s, 150 ps edges: p1 is high from 25 to 49 ns,
* 75 to 99 ns and 125 to 149 ns
Vph1 ph1_source 0 pulse(0 {vdd} 25n 150p 150p 23.85n 50n)
Vph1a ph1a_source 0 pulse(0 {vdd} 25n 150p 150p 23.35n 50n)
Vph2 ph2_source 0 pulse(0 {vdd} 50n 150p 150p 23.85n 50n)
Rph1 ph1_source ph1 50
Rph1a ph1a_source ph1a 50
Rph2 ph2_source ph2 50
Xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf

* on-resistance: 10 mV across each switch
Vin03 in03 0 0.3
Vout03 out03 0 0.31
X03 in03 out03 p1 p1b vdd vss bootsw
Vin06 in06 0 {vdd/2}
Vout06 out06 0 {vdd/2+0.01}
X06 in06 out06 p1 p1b vdd vss bootsw
Vinhi inhi 0 {vdd/2+0.3}
Vouthi outhi 0 {vdd/2+0.31}
Xhi inhi outhi p1 p1b vdd vss bootsw

* Stress and feedthrough: the top of the input range through 50 ohm into the 1 pF sampling capacitor,
* stepping to the bottom of the range in the off phase at 102 ns
Vstep source 0 pwl(0 {vdd/2+0.3} 102n {vdd/2+0.3} 102.15n {vdd/2-0.3})
Rsource source inft 50
Xft inft outft p1 p1b vdd vss bootsw
Chold outft 0 1p

.control
save p1 p1b vdd i(Vout03) i(Vout06) i(Vouthi) inft outft x06.gate
+ xft.gate xft.boost xft.bottom xft.pgate xft.keep xft.release
tran 5p 150n 0 20p

* Each measured value is preset, so one that a meas misses keeps its preset and is not printed.
meas tran supply find v(vdd) at=1n
let half = supply/2
let vin_hi = supply/2+0.3

* on-resistance late in the second on phase, clock running
let iavg03 = 0
let iavg06 = 0
let iavghi = 0
meas tran iavg03 avg i(Vout03) from=90n to=98n
meas tran iavg06 avg i(Vout06) from=90n to=98n
meas tran iavghi avg i(Vouthi) from=90n to=98n
if abs(iavg03) > 0
  let ron_03 = 0.01/abs(iavg03)
  echo "ron_03 = $&ron_03"
end
if abs(iavg06) > 0
  let ron_mid = 0.01/abs(iavg06)
  echo "ron_mid = $&ron_mid"
end
if abs(iavghi) > 0
  let ron_hi = 0.01/abs(iavghi)
  echo "ron_hi = $&ron_hi"
end
if abs(iavg03) > 0 & abs(iavg06) > 0 & abs(iavghi) > 0
  let ron_max = 0.01/min(min(abs(iavg03), abs(iavg06)), abs(iavghi))
  echo "ron_max = $&ron_max"
end

* gate drive of the mid-scale switch in the on phase
let gate06 = -1
meas tran gate06 avg v(x06.gate) from=90n to=98n
if gate06 > 0
  let vgs_mid = gate06-half
  echo "vgs_mid = $&vgs_mid"
end

* Turn-on and turn-off of the mid-scale switch: clock edge at mid-supply to the gate crossing
* 0.45 V above the input, about one threshold
let p1_rise = -1
let p1b_rise = -1
let gate_rise = -1
let gate_fall = -1
let threshold = half+0.45
meas tran p1_rise when v(p1)=half rise=1 td=70n
meas tran gate_rise when v(x06.gate)=threshold rise=1 td=70n
meas tran p1b_rise when v(p1b)=half rise=1 td=90n
meas tran gate_fall when v(x06.gate)=threshold fall=1 td=90n
if p1_rise > 0 & gate_rise > 0
  let turn_on_ps = (gate_rise-p1_rise)*1e12
  echo "turn_on_ps = $&turn_on_ps"
end
if p1b_rise > 0 & gate_fall > 0
  let turn_off_ps = (gate_fall-p1b_rise)*1e12
  echo "turn_off_ps = $&turn_off_ps"
end

* off feedthrough, injection and leakage of the held 1 pF
let held_before = -1
let held_after = -1
let held_end = -1
meas tran held_before find v(outft) at=101.5n
meas tran held_after find v(outft) at=104n
meas tran held_end find v(outft) at=124n
if held_before > 0 & held_after > 0 & held_end > 0
  let feedthrough = (held_after-held_before)/(-0.6)
  let injection_mv = (held_before-vin_hi)*1e3
  let leak_na = abs(held_end-held_after)*1p/20n*1e9
  echo "feedthrough = $&feedthrough"
  echo "injection_mv = $&injection_mv"
  echo "leak_na = $&leak_na"
end

* Largest voltage across two terminals of each device of the top-of-range switch over the run:
* gate-source, gate-drain and drain-source in stress_*, and each terminal against the bulk in bulk_*.
* The list gives drain, gate, source and bulk of each device as in circuits/bootsw.spice.
let volt_inft = v(inft)
let volt_outft = v(outft)
let volt_p1 = v(p1)
let volt_p1b = v(p1b)
let volt_vdd = v(vdd)
let volt_vss = 0*v(vdd)
let volt_gate = v(xft.gate)
let volt_boost = v(xft.boost)
let volt_bottom = v(xft.bottom)
let volt_pgate = v(xft.pgate)
let volt_keep = v(xft.keep)
let volt_release = v(xft.release)
set devices = ( ms inft gate outft vss mc boost gate vdd boost mb bottom release vss vss )
set devices = ( $devices rn release p1 vss vss rp release p1 vdd vdd mi inft gate bottom vss )
set devices = ( $devices mt gate pgate boost boost mn pgate p1 bottom vss mf pgate gate bottom vss )
set devices = ( $devices mp pgate gate boost boost mk gate vdd keep vss kn keep p1b bottom vss )
set devices = ( $devices kp keep p1b vdd vdd kq keep p1 bottom vdd )
let stress_max = 0
let k = 0
repeat 14
  let base = 5*k
  let index = base+1
  set name = $devices[$&index]
  let index = base+2
  set drain = $devices[$&index]
  let index = base+3
  set gate = $devices[$&index]
  let index = base+4
  set source = $devices[$&index]
  let index = base+5
  set bulk = $devices[$&index]
  let gs = vecmax(abs(volt_{$gate}-volt_{$source}))
  let gd = vecmax(abs(volt_{$gate}-volt_{$drain}))
  let ds = vecmax(abs(volt_{$drain}-volt_{$source}))
  let stress = max(max(gs, gd), ds)
  let gb = vecmax(abs(volt_{$gate}-volt_{$bulk}))
  let db = vecmax(abs(volt_{$drain}-volt_{$bulk}))
  let sb = vecmax(abs(volt_{$source}-volt_{$bulk}))
  let bulk_stress = max(max(gb, db), sb)
  echo "stress_$name = $&stress"
  echo "bulk_$name = $&bulk_stress"
  if stress > stress_max
    let stress_max = stress
  end
  let k = k+1
end
echo "stress_max = $&stress_max"

* time the keeper cascode holds more than the supply across drain and source, summed over the run
let cascode_vds = volt_gate-volt_keep
let over = cascode_vds gt supply
let cascode_over_ps = 0
let steps = length(time)
let k = 1
while k < steps
  if over[k] > 0
    let cascode_over_ps = cascode_over_ps + (time[k]-time[k-1])*1e12
  end
  let k = k+1
end
echo "cascode_over_ps = $&cascode_over_ps"
.endc
.end
