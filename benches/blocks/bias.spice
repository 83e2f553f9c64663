bias block bench: references, currents and trim enables

* supplies ramp from zero in the start-up transient
vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vcheck supply 0 dc {vdd} pwl(0 0 100n {vdd})

* iref: 10 uA into the pin from a source with 1 Mohm in parallel
ireference 0 iref 10u
rreference iref 0 1meg

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* the OTA's tail references seen as diodes on the tail pins, fed from their own supply
vmeter1 itail1 diode1 0
XDIODE1 diode1 diode1 0 0 sg13_lv_nmos w=4u l=0.5u
vmeter2 diode2 itail2 0
XDIODE2 diode2 diode2 supply supply sg13_lv_pmos w=18u l=0.3u ng=2

* OTA devices at the references, with ideal drain levels (bench only)
vpullup pullup 0 {vdd/2}
XPULLUP pullup vref1 supply supply sg13_lv_pmos w=100u l=0.3u ng=40
estage1 stage1 0 vref1 0 1
vload stage1 load 0
XLOAD load vb1 supply supply sg13_lv_pmos w=30u l=1u ng=4
vinput stage1 input 0
XINPUT input vcmi tail 0 sg13_lv_nmos w=14u l=1u ng=2
itail tail 0 125u

x1 iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd 0 bias

.control
op
let supply_current = -i(vsupply)
let itail1_current = i(vmeter1)
let itail2_current = i(vmeter2)
let pullup_current = i(vpullup)
let load_current = -i(vload)
let common_in = v(vcmi)
let stage1_level = v(vref1)
let stage1_gate = v(vb1)
let inverter_gate = v(vb23)
let common_out = v(vcmo)
let reference_pin = v(iref)
let tail1_pin = v(itail1)
let tail2_pin = v(itail2)
let tail_headroom = v(tail)
let decoded = (4*v(en4) + 2*v(en2) + v(en1))/v(vdd)
let inverse = (4*v(en4b) + 2*v(en2b) + v(en1b))/v(vdd)
echo "vcmi = $&common_in"
echo "vref1 = $&stage1_level"
echo "vb1 = $&stage1_gate"
echo "vb23 = $&inverter_gate"
echo "vcmo = $&common_out"
echo "iref_pin = $&reference_pin"
echo "itail1 = $&itail1_current"
echo "itail1_pin = $&tail1_pin"
echo "itail2 = $&itail2_current"
echo "itail2_pin = $&tail2_pin"
echo "supply_current = $&supply_current"
echo "stage3_pullup_at_vref1 = $&pullup_current"
echo "stage1_load_at_vb1 = $&load_current"
echo "stage1_tail_at_vcmi = $&tail_headroom"
echo "code3_en = $&decoded"
echo "code3_enb = $&inverse"
set itail1_op = $&itail1_current
set itail2_op = $&itail2_current
set vcmi_op = $&common_in
set vcmo_op = $&common_out

* start-up from a discharged state with the supply ramping in 100 ns
tran 1n 600n
meas tran startup_itail1 find i(vmeter1) at=600n
meas tran startup_itail2 find i(vmeter2) at=600n
meas tran startup_vcmi find v(vcmi) at=600n
meas tran startup_vcmo find v(vcmo) at=600n
let itail1_gap = startup_itail1 - $itail1_op
let itail2_gap = startup_itail2 - $itail2_op
let vcmi_gap = startup_vcmi - $vcmi_op
let vcmo_gap = startup_vcmo - $vcmo_op
echo "startup_itail1_minus_op = $&itail1_gap"
echo "startup_itail2_minus_op = $&itail2_gap"
echo "startup_vcmi_minus_op = $&vcmi_gap"
echo "startup_vcmo_minus_op = $&vcmo_gap"

alter vtrim0 dc = 0
alter vtrim1 dc = 0
op
let decoded = (4*v(en4) + 2*v(en2) + v(en1))/v(vdd)
let inverse = (4*v(en4b) + 2*v(en2b) + v(en1b))/v(vdd)
let high = v(vdd)
echo "code0_en = $&decoded"
echo "code0_enb = $&inverse"

alter vtrim0 dc = $&high
alter vtrim1 dc = $&high
alter vtrim2 dc = $&high
op
let decoded = (4*v(en4) + 2*v(en2) + v(en1))/v(vdd)
let inverse = (4*v(en4b) + 2*v(en2b) + v(en1b))/v(vdd)
let supply_current = -i(vsupply)
echo "code7_en = $&decoded"
echo "code7_enb = $&inverse"
echo "code7_supply_current = $&supply_current"
.endc
.end
