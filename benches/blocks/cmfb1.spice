cmfb1 block bench: settling, ripple and differential disturbance

vsupply vdd 0 {vdd}
vreference vref1 0 {vdd-0.72}
vnominal vb1 0 {vdd-0.68}

* ideal 20 MS/s phases
vphase1 ph1 0 pulse(0 {vdd} 0 150p 150p 23.85n 50n)
vphase1b ph1b 0 pulse({vdd} 0 0 150p 150p 23.85n 50n)
vphase2 ph2 0 pulse(0 {vdd} 25n 150p 150p 23.85n 50n)
vphase2b ph2b 0 pulse({vdd} 0 25n 150p 150p 23.85n 50n)

* Stage-1 stand-in, ideal elements in the bench only: each output takes 1 mS from
* (vb1 - cm1) into 50 kohm and 0.9 pF, resting 0.1 V above vref1 when cm1 = vb1,
* so the loop has to pull cm1 up. The PMOS load gates on cm1 are 150 fF to vdd.
gloadp 0 o1p vb1 cm1 1m
gloadn 0 o1n vb1 cm1 1m
vrest rest 0 {vdd-0.62}
routp o1p rest 50k
routn o1n rest 50k
cloadp o1p 0 0.9p
cloadn o1n 0 0.9p
cgate cm1 vdd 150f

* differential disturbance: 200 mV across o1p, o1n from 500 ns
vdisturb disturb 0 pwl(0 0 500n 0 505n 0.1)
gdisturbp 0 o1p disturb 0 20u
gdisturbn o1n 0 disturb 0 20u

x1 o1p o1n cm1 vref1 vb1 ph1 ph1b ph2 ph2b vdd 0 cmfb1

* start 30 mV above vref1 with the refresh sets charged
.ic v(o1p)={vdd-0.69} v(o1n)={vdd-0.69} v(cm1)={vdd-0.68}
+ v(x1.level_ap)={vdd-0.72} v(x1.level_an)={vdd-0.72} v(x1.level_bp)={vdd-0.72} v(x1.level_bn)={vdd-0.72}
+ v(x1.control_ap)={vdd-0.68} v(x1.control_an)={vdd-0.68} v(x1.control_bp)={vdd-0.68} v(x1.control_bn)={vdd-0.68}
.option method=gear reltol=1e-4

.control
save o1p o1n cm1 vref1 vb1
tran 10p 800n 0 50p
let common = (v(o1p) + v(o1n))/2
let deviation = common - v(vref1)
let control = v(cm1) - v(vb1)
let charge = common - v(cm1) - v(vref1) + v(vb1)
let spread = v(o1p) - v(o1n)
meas tran start find deviation at=1n
meas tran track find deviation at=473.5n
meas tran hold find deviation at=498.5n
meas tran sense find charge at=498.5n
meas tran offset find control at=498.5n
meas tran high max common from=450n to=500n
meas tran low min common from=450n to=500n
meas tran disturbed_track find deviation at=773.5n
meas tran disturbed_hold find deviation at=798.5n
meas tran differential find spread at=798.5n
let edge_glitch = high - low
let phase_step = hold - track
let shift = disturbed_hold - hold
echo "cm_error_start = $&start"
echo "cm_error_end_track = $&track"
echo "cm_error_end_hold = $&hold"
echo "cm_step_between_phases = $&phase_step"
echo "cm1_minus_vb1 = $&offset"
echo "sense_charge_error = $&sense"
echo "cm_edge_glitch_pp = $&edge_glitch"
echo "o1_differential = $&differential"
echo "cm_shift_from_differential = $&shift"
.endc
.end
