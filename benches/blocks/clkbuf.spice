clkbuf block bench: delays, true-complement skew, non-overlap, supply current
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

* loads standing in for the switches: three bootsw, cmfb and eq gates, 25 fF of wire each
Cp1 p1 0 50f
Cp1b p1b 0 50f
Cp1a p1a 0 25f
Cp1ab p1ab 0 80f
Cp2 p2 0 40f
Cp2b p2b 0 40f

.control
save ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd i(Vsupply)
tran 2p 106n 0 10p

meas tran supply find v(vdd) at=1n
let half = supply/2

* second period: ph1 rises at 51 ns, ph1a falls at 74.5 ns, ph1 at 75 ns, ph2 is high from 76 to 100 ns
meas tran ph1_rise when v(ph1)=half rise=2
meas tran ph1_fall when v(ph1)=half fall=2
meas tran ph1a_fall when v(ph1a)=half fall=2
meas tran ph2_rise when v(ph2)=half rise=2
meas tran ph2_fall when v(ph2)=half fall=2
meas tran p1_rise when v(p1)=half rise=2
meas tran p1_fall when v(p1)=half fall=2
meas tran p1b_fall when v(p1b)=half fall=2
meas tran p1b_rise when v(p1b)=half rise=2
meas tran p1a_fall when v(p1a)=half fall=2
meas tran p1ab_rise when v(p1ab)=half rise=2
meas tran p2_rise when v(p2)=half rise=2
meas tran p2_fall when v(p2)=half fall=2
meas tran p2b_fall when v(p2b)=half fall=2
meas tran p2b_rise when v(p2b)=half rise=2
meas tran p1_rise_next when v(p1)=half rise=3

let delay_p1_rise_ps = (p1_rise-ph1_rise)*1e12
let delay_p1_fall_ps = (p1_fall-ph1_fall)*1e12
let delay_p1a_fall_ps = (p1a_fall-ph1a_fall)*1e12
let delay_p2_rise_ps = (p2_rise-ph2_rise)*1e12
let delay_p2_fall_ps = (p2_fall-ph2_fall)*1e12
echo "delay_p1_rise_ps = $&delay_p1_rise_ps"
echo "delay_p1_fall_ps = $&delay_p1_fall_ps"
echo "delay_p1a_fall_ps = $&delay_p1a_fall_ps"
echo "delay_p2_rise_ps = $&delay_p2_rise_ps"
echo "delay_p2_fall_ps = $&delay_p2_fall_ps"

* true against complement at each edge
let skew_p1_on_ps = (p1b_fall-p1_rise)*1e12
let skew_p1_off_ps = (p1b_rise-p1_fall)*1e12
let skew_p1a_off_ps = (p1ab_rise-p1a_fall)*1e12
let skew_p2_on_ps = (p2b_fall-p2_rise)*1e12
let skew_p2_off_ps = (p2b_rise-p2_fall)*1e12
echo "skew_p1_on_ps = $&skew_p1_on_ps"
echo "skew_p1_off_ps = $&skew_p1_off_ps"
echo "skew_p1a_off_ps = $&skew_p1a_off_ps"
echo "skew_p2_on_ps = $&skew_p2_on_ps"
echo "skew_p2_off_ps = $&skew_p2_off_ps"

* non-overlap at the outputs and the advance of p1a
let gap_p1_p2_ns = (p2_rise-p1_fall)*1e9
let gap_p2_p1_ns = (p1_rise_next-p2_fall)*1e9
let advance_p1a_ns = (p1_fall-p1a_fall)*1e9
let advance_p1ab_ns = (p1b_rise-p1ab_rise)*1e9
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "advance_p1a_ns = $&advance_p1a_ns"
echo "advance_p1ab_ns = $&advance_p1ab_ns"

* 20-90 % edge of the heaviest output
let low = 0.2*supply
let high = 0.9*supply
meas tran p1ab_low when v(p1ab)=low rise=2
meas tran p1ab_high when v(p1ab)=high rise=2
let edge_p1ab_ps = (p1ab_high-p1ab_low)*1e12
echo "edge_p1ab_ps = $&edge_p1ab_ps"

meas tran supply_current avg i(Vsupply) from=51n to=101n
let supply_ua = -supply_current*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
