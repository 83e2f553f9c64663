clkbuf block bench: delays, true-complement skew, non-overlap, supply current
.include $ROOT/circuits/fa.spice
.include $ROOT/circuits/sha.spice
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Vground vss 0 0

* phases at 20 MS/s through 50 ohm, 150 ps edges
Vph1 ph1_source 0 pulse(0 {vdd} 0.925n 150p 150p 23.85n 50n)
Vph1a ph1a_source 0 pulse(0 {vdd} 0.925n 150p 150p 23.35n 50n)
Vph2 ph2_source 0 pulse(0 {vdd} 25.925n 150p 150p 23.85n 50n)
Rph1 ph1_source ph1 50
Rph1a ph1a_source ph1a 50
Rph2 ph2_source ph2 50

Xclock ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss clkbuf

* next stage: the flip-around network, both CMFBs and the top level's wire loads, at their DC levels
Vmiddle middle 0 {vdd/2}
Vcmi vcmi 0 0.57
Vlevel1 level1 0 0.55
Rinp middle inp 50
Rinn middle inn 50
Routp middle outp 50
Routn middle outn 50
Cloadp outp 0 2p
Cloadn outn 0 2p
Xnetwork inp inn vcmi vcmi outp outn vcmi p1 p1b p1a p1ab p2 p2b vdd vss fa
Xcmfb1 level1 level1 cm1 level1 level1 p1 p1b p2 p2b vdd vss cmfb1
Xcmfb23 outp outn cm23 middle level1 p1 p1b p2 p2b vdd vss cmfb23
Rcm1 cm1 level1 100k
Rcm23 cm23 level1 100k
Xwires level1 level1 cm1 cm23 p1 p1b p1a p1ab p2 p2b vcmi level1 middle level1 level1 vss sha_wires
* the OTA's track equalisers: four 1/0.13 um gates on p1 and p1b
XWEQ1 p1 vss cparasitic c=3f
XWEQ1B p1b vss cparasitic c=3f

* The switched-capacitor nodes of the loads float while both phases are low, so the run starts from
* zero (uic) and is measured in its second period.
.control
save ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd i(Vsupply)
tran 2p 106n 0 10p uic

meas tran supply find v(vdd) at=1n
let half = supply/2

* second period: ph1 rises at 51 ns, ph1a falls at 74.5 ns, ph1 at 75 ns, ph2 is high from 76 to 100 ns
* Every edge is preset to -1, so an edge that a meas misses keeps -1 and its figures are not printed.
let ph1_rise = -1
let ph1_fall = -1
let ph1a_fall = -1
let ph2_rise = -1
let ph2_fall = -1
let p1_rise = -1
let p1_fall = -1
let p1b_fall = -1
let p1b_rise = -1
let p1a_fall = -1
let p1ab_rise = -1
let p2_rise = -1
let p2_fall = -1
let p2b_fall = -1
let p2b_rise = -1
let p1_rise_next = -1
let p1ab_low = -1
let p1ab_high = -1
let supply_current = 1
meas tran ph1_rise when v(ph1)=half rise=1 td=50n
meas tran ph1_fall when v(ph1)=half fall=1 td=50n
meas tran ph1a_fall when v(ph1a)=half fall=1 td=50n
meas tran ph2_rise when v(ph2)=half rise=1 td=50n
meas tran ph2_fall when v(ph2)=half fall=1 td=60n
meas tran p1_rise when v(p1)=half rise=1 td=50n
meas tran p1_fall when v(p1)=half fall=1 td=50n
meas tran p1b_fall when v(p1b)=half fall=1 td=50n
meas tran p1b_rise when v(p1b)=half rise=1 td=50n
meas tran p1a_fall when v(p1a)=half fall=1 td=50n
meas tran p1ab_rise when v(p1ab)=half rise=1 td=50n
meas tran p2_rise when v(p2)=half rise=1 td=50n
meas tran p2_fall when v(p2)=half fall=1 td=60n
meas tran p2b_fall when v(p2b)=half fall=1 td=50n
meas tran p2b_rise when v(p2b)=half rise=1 td=60n
meas tran p1_rise_next when v(p1)=half rise=1 td=100n

* delays
if ph1_rise > 0 & p1_rise > 0
  let delay_p1_rise_ps = (p1_rise-ph1_rise)*1e12
  echo "delay_p1_rise_ps = $&delay_p1_rise_ps"
end
if ph1_fall > 0 & p1_fall > 0
  let delay_p1_fall_ps = (p1_fall-ph1_fall)*1e12
  echo "delay_p1_fall_ps = $&delay_p1_fall_ps"
end
if ph1a_fall > 0 & p1a_fall > 0
  let delay_p1a_fall_ps = (p1a_fall-ph1a_fall)*1e12
  echo "delay_p1a_fall_ps = $&delay_p1a_fall_ps"
end
if ph2_rise > 0 & p2_rise > 0
  let delay_p2_rise_ps = (p2_rise-ph2_rise)*1e12
  echo "delay_p2_rise_ps = $&delay_p2_rise_ps"
end
if ph2_fall > 0 & p2_fall > 0
  let delay_p2_fall_ps = (p2_fall-ph2_fall)*1e12
  echo "delay_p2_fall_ps = $&delay_p2_fall_ps"
end

* true against complement at each edge
if p1_rise > 0 & p1b_fall > 0
  let skew_p1_on_ps = (p1b_fall-p1_rise)*1e12
  echo "skew_p1_on_ps = $&skew_p1_on_ps"
end
if p1_fall > 0 & p1b_rise > 0
  let skew_p1_off_ps = (p1b_rise-p1_fall)*1e12
  echo "skew_p1_off_ps = $&skew_p1_off_ps"
end
if p1a_fall > 0 & p1ab_rise > 0
  let skew_p1a_off_ps = (p1ab_rise-p1a_fall)*1e12
  echo "skew_p1a_off_ps = $&skew_p1a_off_ps"
end
if p2_rise > 0 & p2b_fall > 0
  let skew_p2_on_ps = (p2b_fall-p2_rise)*1e12
  echo "skew_p2_on_ps = $&skew_p2_on_ps"
end
if p2_fall > 0 & p2b_rise > 0
  let skew_p2_off_ps = (p2b_rise-p2_fall)*1e12
  echo "skew_p2_off_ps = $&skew_p2_off_ps"
end

* Non-overlap, each edge of a phase against the other phase and its complement, and the advance of
* p1a (true and complement). The worst of each pair is printed too.
if p1_fall > 0 & p1b_rise > 0 & p2_rise > 0 & p2b_fall > 0
  let gap_p1_p2_ns = (min(p2_rise, p2b_fall) - max(p1_fall, p1b_rise))*1e9
  echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
end
if p2_fall > 0 & p2b_rise > 0 & p1_rise_next > 0
  let gap_p2_p1_ns = (p1_rise_next - max(p2_fall, p2b_rise))*1e9
  echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
end
if p1_fall > 0 & p1b_rise > 0 & p1a_fall > 0 & p1ab_rise > 0
  let advance_p1a_ns = (p1_fall-p1a_fall)*1e9
  let advance_p1ab_ns = (p1b_rise-p1ab_rise)*1e9
  let advance_ns = (min(p1_fall, p1b_rise) - max(p1a_fall, p1ab_rise))*1e9
  echo "advance_p1a_ns = $&advance_p1a_ns"
  echo "advance_p1ab_ns = $&advance_p1ab_ns"
  echo "advance_min_ns = $&advance_ns"
end

* 20-90 % edge of the heaviest output
let low = 0.2*supply
let high = 0.9*supply
meas tran p1ab_low when v(p1ab)=low rise=1 td=50n
meas tran p1ab_high when v(p1ab)=high rise=1 td=50n
if p1ab_low > 0 & p1ab_high > p1ab_low
  let edge_p1ab_ps = (p1ab_high-p1ab_low)*1e12
  echo "edge_p1ab_ps = $&edge_p1ab_ps"
end

meas tran supply_current avg i(Vsupply) from=51n to=101n
if supply_current < 0
  let supply_ua = -supply_current*1e6
  echo "supply_ua = $&supply_ua"
end
.endc
.end
