cmfb23 block bench: settling, ripple and differential disturbance

vsupply vdd 0 {vdd}
vmiddle vcmo 0 {vdd/2}

* vb23 reference as bias builds it
XREFERENCE vb23 vb23 vdd vdd sg13_lv_pmos w=2u l=0.5u
ireference vb23 0 20u

* ideal 20 MS/s phases
vphase1 ph1 0 pulse(0 {vdd} 0 150p 150p 23.85n 50n)
vphase1b ph1b 0 pulse({vdd} 0 0 150p 150p 23.85n 50n)
vphase2 ph2 0 pulse(0 {vdd} 25n 150p 150p 23.85n 50n)
vphase2b ph2b 0 pulse({vdd} 0 25n 150p 150p 23.85n 50n)

* Stage-2 loads: two copies of the OTA's stacked load gated by cm23, drains held at
* 0.5 V, and a third at its nominal 150 uA whose gate is the nominal cm23.
vdrain drain 0 0.5
XLOADP drain cm23 stackp 0 sg13_lv_nmos w=16u l=1u ng=2
XLOADPS stackp cm23 0 0 sg13_lv_nmos w=16u l=1u ng=2
XLOADN drain cm23 stackn 0 sg13_lv_nmos w=16u l=1u ng=2
XLOADNS stackn cm23 0 0 sg13_lv_nmos w=16u l=1u ng=2
XNOMINAL nominal nominal stack 0 sg13_lv_nmos w=16u l=1u ng=2
XNOMINALS stack nominal 0 0 sg13_lv_nmos w=16u l=1u ng=2
inominal vdd nominal 150u

* Stages 2 and 3 stand-in, ideal elements in the bench only: each output takes
* 1 mS x (cm23 - nominal) into 300 kohm and 2 pF, resting 0.1 V below vcmo at
* the nominal cm23, so the loop has to move ctl off vb23. 2 kohm across the
* outputs gives the differential mode a 2 ns time constant.
gstagep 0 outp cm23 nominal 1m
gstagen 0 outn cm23 nominal 1m
vrest rest 0 {vdd/2-0.1}
routp outp rest 300k
routn outn rest 300k
cloadp outp 0 2p
cloadn outn 0 2p
rdifferential outp outn 2k

* differential disturbance: 0.3 V per side in every hold phase from 525 ns
vdisturb disturb 0 pulse(0 0.3 525n 1n 1n 23n 50n)
gdisturbp 0 outp disturb 0 1m
gdisturbn outn 0 disturb 0 1m

x1 outp outn cm23 vcmo vb23 ph1 ph1b ph2 ph2b vdd 0 cmfb23

* start 30 mV below vcmo with the refresh sets charged for ctl near vb23
.ic v(outp)={vdd/2-0.03} v(outn)={vdd/2-0.03} v(x1.ctl)={vdd-0.72}
+ v(x1.level_ap)={vdd/2} v(x1.level_an)={vdd/2} v(x1.level_bp)={vdd/2} v(x1.level_bn)={vdd/2}
+ v(x1.control_ap)={vdd-0.72} v(x1.control_an)={vdd-0.72} v(x1.control_bp)={vdd-0.72} v(x1.control_bn)={vdd-0.72}
.option method=gear reltol=1e-4

.control
save outp outn cm23 nominal vcmo vb23 x1.ctl
tran 10p 800n 0 50p
let common = (v(outp) + v(outn))/2
let deviation = common - v(vcmo)
let control = v(x1.ctl) - v(vb23)
let charge = common - v(x1.ctl) - v(vcmo) + v(vb23)
let load = v(cm23) - v(nominal)
let spread = v(outp) - v(outn)
meas tran start find deviation at=1n
meas tran track find deviation at=473.5n
meas tran hold find deviation at=498.5n
meas tran sense find charge at=498.5n
meas tran offset find control at=498.5n
meas tran gate find load at=498.5n
meas tran high max common from=450n to=500n
meas tran low min common from=450n to=500n
meas tran disturbed_track find deviation at=773.5n
meas tran disturbed_hold find deviation at=798.5n
meas tran disturbed_sense find charge at=798.5n
meas tran differential find spread at=798.5n
meas tran disturbed_high max common from=750n to=800n
meas tran disturbed_low min common from=750n to=800n
let edge_glitch = high - low
let disturbed_glitch = disturbed_high - disturbed_low
let phase_step = hold - track
let shift = disturbed_hold - hold
echo "cm_error_start = $&start"
echo "cm_error_end_track = $&track"
echo "cm_error_end_hold = $&hold"
echo "cm_step_between_phases = $&phase_step"
echo "ctl_minus_vb23 = $&offset"
echo "cm23_minus_nominal = $&gate"
echo "sense_charge_error = $&sense"
echo "cm_edge_glitch_pp = $&edge_glitch"
echo "out_differential_in_hold = $&differential"
echo "cm_shift_from_differential = $&shift"
echo "sense_charge_error_with_differential = $&disturbed_sense"
echo "cm_ripple_pp_with_differential = $&disturbed_glitch"
.endc
.end
