fa block bench: held error, summing-node kick, reset and equaliser on-resistance
.include $ROOT/circuits/fa.spice
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Vground vss 0 0

* vcmi and vcmo from the bias block, 10 uA into iref through 1 Mohm, code 3
Ireference 0 iref 10u
Rreference iref 0 1meg
Xbias iref vdd vdd vss itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd vss bias
Rtail1 itail1 vss 20k
Rtail2 vdd itail2 20k

* phases at 20 MS/s through 50 ohm, 150 ps edges
Vph1 ph1_source 0 pulse(0 {vdd} 0.925n 150p 150p 23.85n 50n)
Vph1a ph1a_source 0 pulse(0 {vdd} 0.925n 150p 150p 23.35n 50n)
Vph2 ph2_source 0 pulse(0 {vdd} 25.925n 150p 150p 23.85n 50n)
Rph1 ph1_source ph1 50
Rph1a ph1a_source ph1a 50
Rph2 ph2_source ph2 50

Xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf

* +0.5 V and -0.5 V differential in turn, changed in the middle of each hold, 50 ohm per side
Vinp inp_source 0 pwl(0 {vdd/2+0.25} 38n {vdd/2+0.25} 38.15n {vdd/2-0.25} 88n {vdd/2-0.25} 88.15n {vdd/2+0.25}
+ 138n {vdd/2+0.25} 138.15n {vdd/2-0.25} 188n {vdd/2-0.25} 188.15n {vdd/2+0.25})
Vinn inn_source 0 pwl(0 {vdd/2-0.25} 38n {vdd/2-0.25} 38.15n {vdd/2+0.25} 88n {vdd/2+0.25} 88.15n {vdd/2-0.25}
+ 138n {vdd/2-0.25} 138.15n {vdd/2+0.25} 188n {vdd/2+0.25} 188.15n {vdd/2-0.25})
Rinp inp_source inp 50
Rinn inn_source inn 50

Xnetwork inp inn sump sumn outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss fa

* Stand-in for the OTA (sump drives its inn, sumn its inp): 10 mS per side into 500 kohm gives a gain of
* 1e4 and 1.3 GHz with the 2 pF loads, and a 5 mS common-mode loop holds the outputs at vdd/2.
Gotap 0 outp sumn sump 10m
Gotan 0 outn sump sumn 10m
Rotap outp vcmo 500k
Rotan outn vcmo 500k
Bcmp 0 outp I = 5m*(v(vcmo)-(v(outp)+v(outn))/2)
Bcmn 0 outn I = 5m*(v(vcmo)-(v(outp)+v(outn))/2)
Cinputp sump 0 0.1p
Cinputn sumn 0 0.1p
Cloadp outp 0 2p
Cloadn outn 0 2p

* probe copy with its own clock buffer: sum nodes held 10 mV above vcmi, outputs 10 mV apart
Xclock_probe ph1 ph1a ph2 q1 q1b q1a q1ab q2 q2b vdd vss clkbuf
Vprobe_inp probe_inp 0 {vdd/2}
Vprobe_inn probe_inn 0 {vdd/2}
Eprobe_vcmi probe_vcmi 0 vcmi 0 1
Vprobe_sump probe_sump probe_vcmi 0.01
Vprobe_sumn probe_sumn probe_vcmi 0.01
Vprobe_outp probe_outp 0 {vdd/2+0.005}
Vprobe_outn probe_outn 0 {vdd/2-0.005}
Xprobe probe_inp probe_inn probe_sump probe_sumn probe_outp probe_outn probe_vcmi q1 q1b q1a q1ab q2 q2b vdd vss fa

.control
save inp inn sump sumn outp outn vcmi p2 i(Vprobe_sump) i(Vprobe_outp)
tran 5p 250n 0 20p

* Each measured value is preset, so one that a meas misses keeps its preset and is not printed.

* held error 0.5 ns before each hold ends, against the differential input of the track before it
let output = v(outp)-v(outn)
let sum_pair = v(sump)-v(sumn)
let k = 0
let sampled = 0.5
let worst = 0
let missed = 0
repeat 5
  let t_end = 50n*k+49.5n
  let held = -10
  meas tran held find output at=$&t_end
  if held > -9
    let error_pct = (held-sampled)/0.5*100
    echo "held_error_pct_$&k = $&error_pct"
    if abs(error_pct) > worst
      let worst = abs(error_pct)
    end
  else
    let missed = missed+1
  end
  let sampled = -sampled
  let k = k+1
end
if missed = 0
  echo "held_error_worst_pct = $&worst"
end

* outputs at the end of track, equalised
let track_end = -10
meas tran track_end find output at=74n
if track_end > -9
  let track_end_mv = track_end*1e3
  echo "track_end_mv = $&track_end_mv"
end

* summing-node kick in hold
let sum_dev = abs(v(sump)-v(vcmi))
let kick = -1
meas tran kick max sum_dev from=26n to=250n
if kick >= 0
  let kick_mv = kick*1e3
  echo "kick_mv = $&kick_mv"
end
let sum_diff = abs(sum_pair)
let kick_diff = -1
meas tran kick_diff max sum_diff from=26n to=250n
if kick_diff >= 0
  let kick_diff_mv = kick_diff*1e3
  echo "kick_diff_mv = $&kick_diff_mv"
end
let sum_settled = -10
meas tran sum_settled find sum_pair at=99.5n
if sum_settled > -9
  let sum_settled_mv = sum_settled*1e3
  echo "sum_settled_mv = $&sum_settled_mv"
end

* On-resistance late in the last track, clock running. The first edges kick vcmi by up to 0.2 V and
* its 1 pF decoupling takes about 100 ns to bring it back, so the earlier tracks are not used.
let reset_current = 0
let equal_current = 0
meas tran reset_current avg i(Vprobe_sump) from=210n to=223n
meas tran equal_current avg i(Vprobe_outp) from=210n to=223n
if abs(reset_current) > 0
  let ron_reset = 0.01/abs(reset_current)
  echo "ron_reset = $&ron_reset"
end
if abs(equal_current) > 0
  let ron_equal = 0.01/abs(equal_current)
  echo "ron_equal = $&ron_equal"
end
let vcmi_level = -1
meas tran vcmi_level avg v(vcmi) from=210n to=223n
if vcmi_level > 0
  echo "vcmi = $&vcmi_level"
end
.endc
.end
