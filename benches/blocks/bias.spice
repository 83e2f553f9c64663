bias block bench: references, tail currents into the OTA, trim enables, start-up
.option method=gear reltol=1e-4

* supplies ramp from zero in the start-up transient
vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
vload_supply supply 0 dc {vdd} pwl(0 0 100n {vdd})

* iref: 10 uA into the pin from a source with 1 Mohm in parallel
ireference 0 iref dc 10u pwl(0 0 100n 10u)
rreference iref 0 1meg

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

x1 iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd 0 bias

* Next stage: the OTA on its own supply, inputs at vcmi, 2.35 pF per output, equalisers on as in
* track. Meters in the tail pins read the currents the bias block sets.
vmeter1 itail1 ota_itail1 0
vmeter2 ota_itail2 itail2 0
xota vcmi vcmi outp outn o1p o1n cm1 cm23 vref1 ota_itail1 ota_itail2 en1 en1b en2 en2b en4 en4b supply 0 supply 0 ota
cloadp outp 0 2.35p
cloadn outn 0 2.35p

* Ideal stand-ins for the CMFBs, in the bench only: cm1 at vb1 plus the o1 common mode error, cm23
* at the stage-2 load level less twenty times the output common mode error. cm23 is kept between
* the rails: unbounded, the operating point at ss_cold_high found a state with the outputs at vdd
* and cm23 at -12 V.
ecm1 cm1 0 vol='v(vb1) + (v(o1p)+v(o1n))/2 - v(vref1)'
xgate load_gate load_gate middle 0 sg13_lv_nmos w=8u l=1u ng=1
xgates middle load_gate 0 0 sg13_lv_nmos w=8u l=1u ng=1
igate supply load_gate 75u
bcm23 cm23 0 v=max(0, min(v(supply), v(load_gate) - 20*((v(outp)+v(outn))/2 - v(vcmo))))

.control
* Each measured value is preset, so one that a meas misses keeps its preset and is not printed.
op
let itail1_op = i(vmeter1)
let itail2_op = i(vmeter2)
let vcmi_op = v(vcmi)
let vcmo_op = v(vcmo)
let supply_current = -i(vsupply)
let itail1_share_pct = (itail1_op/125u - 1)*100
let itail2_share_pct = (itail2_op/30u - 1)*100
let vcmo_share_pct = (vcmo_op/(v(vdd)/2) - 1)*100
let ota_current_ma = -i(vload_supply)*1e3
let reference_pin = v(iref)
let tail1_pin = v(itail1)
let tail2_pin = v(itail2)
let o1_level = (v(o1p)+v(o1n))/2 - v(vref1)
let decoded = (4*v(en4) + 2*v(en2) + v(en1))/v(vdd)
let inverse = (4*v(en4b) + 2*v(en2b) + v(en1b))/v(vdd)
echo "vcmi = $&vcmi_op"
echo "vref1 = $&v(vref1)"
echo "vb1 = $&v(vb1)"
echo "vb23 = $&v(vb23)"
echo "vcmo = $&vcmo_op"
echo "vcmo_share_pct = $&vcmo_share_pct"
echo "iref_pin = $&reference_pin"
echo "itail1 = $&itail1_op"
echo "itail1_share_pct = $&itail1_share_pct"
echo "itail1_pin = $&tail1_pin"
echo "itail2 = $&itail2_op"
echo "itail2_share_pct = $&itail2_share_pct"
echo "itail2_pin = $&tail2_pin"
echo "ota_supply_ma = $&ota_current_ma"
echo "o1_minus_vref1 = $&o1_level"
echo "code3_en = $&decoded"
echo "code3_enb = $&inverse"
let bias_supply = supply_current*1e6
echo "bias_supply_ua = $&bias_supply"
set itail1_op = $&itail1_op
set itail2_op = $&itail2_op
set vcmi_op = $&vcmi_op
set vcmo_op = $&vcmo_op

* start-up from a discharged state with the supply ramping in 100 ns
tran 1n 600n
let startup_itail1 = -1
let startup_itail2 = -1
let startup_vcmi = -1
let startup_vcmo = -1
meas tran startup_itail1 find i(vmeter1) at=600n
meas tran startup_itail2 find i(vmeter2) at=600n
meas tran startup_vcmi find v(vcmi) at=600n
meas tran startup_vcmo find v(vcmo) at=600n
if startup_itail1 > -1 & startup_itail2 > -1
  let itail1_gap_pct = (startup_itail1/$itail1_op - 1)*100
  let itail2_gap_pct = (startup_itail2/$itail2_op - 1)*100
  echo "startup_itail1_minus_op_pct = $&itail1_gap_pct"
  echo "startup_itail2_minus_op_pct = $&itail2_gap_pct"
end
if startup_vcmi > -1 & startup_vcmo > -1
  let vcmi_gap_mv = (startup_vcmi - $vcmi_op)*1e3
  let vcmo_gap_mv = (startup_vcmo - $vcmo_op)*1e3
  echo "startup_vcmi_minus_op_mv = $&vcmi_gap_mv"
  echo "startup_vcmo_minus_op_mv = $&vcmo_gap_mv"
end

* trim decoding at codes 0 and 7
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
let ota_current_ma = -i(vload_supply)*1e3
echo "code7_en = $&decoded"
echo "code7_enb = $&inverse"
echo "code7_ota_supply_ma = $&ota_current_ma"
.endc
.end
