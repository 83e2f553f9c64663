OTA block bench: open loop, operating point, DFC codes and a closed-loop step

.param code=3
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}
.option method=gear reltol=1e-4

* supplies
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddb vddb 0 {vdd}

* Bias blocks on their own supply, one for each OTA because each tail pin feeds one amplifier,
* 10 uA into iref through 1 Mohm. The first one gives the shared references.
Vtrim0 trim0 0 {vdd*b0}
Vtrim1 trim1 0 {vdd*b1}
Vtrim2 trim2 0 {vdd*b2}
Ireference1 0 iref1 10u
Rreference1 iref1 0 1meg
Xbias1 iref1 trim0 trim1 trim2 itail1a itail2a en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vddb 0 bias
Ireference2 0 iref2 10u
Rreference2 iref2 0 1meg
Xbias2 iref2 trim0 trim1 trim2 itail1b itail2b spare1 spare1b spare2 spare2b spare4 spare4b
+ vcmi_spare vref1_spare vcmo_spare vb1_spare vb23_spare vddb 0 bias

* Level of the stage-2 load gates at their nominal current: a diode stack at the loads' current density
XMRB23 load_gate load_gate mid23 0 sg13_lv_nmos w=8u l=1u ng=1
XMRB23S mid23 load_gate 0 0 sg13_lv_nmos w=8u l=1u ng=1
IRB23 vddb load_gate 75u

* equalisers off (hold)
Veq eq 0 0
Veqb eqb 0 {vdd}

* open loop into 2.35 pF per side
Vinp inp1 vcmi dc 0 ac 0.5
Vinn inn1 vcmi dc 0 ac 0.5 180
X1 inp1 inn1 outp1 outn1 o1p1 o1n1 cm1a cm23a vref1 itail1a itail2a en1 en1b en2 en2b en4 en4b eq eqb vdd1 0 ota
CL1p outp1 0 2.35p
CL1n outn1 0 2.35p

* Ideal common-mode loops, in the bench only, because an AC analysis cannot run the switched-capacitor
* CMFBs. cm1 follows the o1 common mode one to one, as the sense
* capacitors of a switched-capacitor CMFB would, plus a slow integral part that pulls
* it to vref1. cm23 falls when the output common mode rises above vcmo, which cuts the
* stage-2 load current; it is filtered to 160 Hz, exact at DC and frozen in transients,
* where its two poles would otherwise ring.
Eerr1a err1a 0 vol='20*((v(o1p1)+v(o1n1))/2 - v(vref1))'
Rerr1a err1a err1fa 1meg
Cerr1a err1fa 0 1n
Ecm1a cm1a 0 vol='v(vb1) + (v(o1p1)+v(o1n1))/2 - v(vref1) + v(err1fa)'
Eerr23a err23a 0 vol='20*((v(outp1)+v(outn1))/2 - v(vcmo))'
Rerr23a err23a err23fa 1meg
Cerr23a err23fa 0 1n
Ecm23a cm23a 0 vol='v(load_gate) - v(err23fa)'

* Closed loop like the flip-around hold: 1 pF feedback caps, 0.05 pF step caps in place
* of the summing-node parasitics (beta about 0.84 with the OTA's own input capacitance),
* 2 pF loads. A 5 V step on 0.05 pF moves each output by 0.25 V: -0.5 V differential at
* 2 ns, then +0.5 V at 40 ns.
X2 sumn sump outp2 outn2 o1p2 o1n2 cm1b cm23b vref1 itail1b itail2b en1 en1b en2 en2b en4 en4b eq eqb vdd2 0 ota
CF2p outp2 sump 1p
CF2n outn2 sumn 1p
CS2p stepp sump 0.05p
CS2n stepn sumn 0.05p
RB2p sump vcmi 10meg
RB2n sumn vcmi 10meg
CL2p outp2 0 2p
CL2n outn2 0 2p
Vstepp stepp 0 pwl(0 0 2n 0 2.05n 5 40n 5 40.05n -5)
Vstepn stepn 0 pwl(0 0 2n 0 2.05n -5 40n -5 40.05n 5)
Eerr1b err1b 0 vol='20*((v(o1p2)+v(o1n2))/2 - v(vref1))'
Rerr1b err1b err1fb 1meg
Cerr1b err1fb 0 1n
Ecm1b cm1b 0 vol='v(vb1) + (v(o1p2)+v(o1n2))/2 - v(vref1) + v(err1fb)'
Eerr23b err23b 0 vol='20*((v(outp2)+v(outn2))/2 - v(vcmo))'
Rerr23b err23b err23fb 1meg
Cerr23b err23fb 0 1n
Ecm23b cm23b 0 vol='v(load_gate) - v(err23fb)'

.control
set noaskquit

* operating point at code 3
op
let gm4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gm]+@n.x1.xup1.xmn.nsg13_lv_nmos[gm]+@n.x1.xup2.xmn.nsg13_lv_nmos[gm]+@n.x1.xup3.xmn.nsg13_lv_nmos[gm]+@n.x1.xup4.xmn.nsg13_lv_nmos[gm]+@n.x1.xup5.xmn.nsg13_lv_nmos[gm]+@n.x1.xup6.xmn.nsg13_lv_nmos[gm]+@n.x1.xup7.xmn.nsg13_lv_nmos[gm]+@n.x1.xup8.xmn.nsg13_lv_nmos[gm]+@n.x1.xup9.xmn.nsg13_lv_nmos[gm]+@n.x1.xup10.xmn.nsg13_lv_nmos[gm]+@n.x1.xup11.xmn.nsg13_lv_nmos[gm]+@n.x1.xup12.xmn.nsg13_lv_nmos[gm]+@n.x1.xup13.xmn.nsg13_lv_nmos[gm]+@n.x1.xup14.xmn.nsg13_lv_nmos[gm]+@n.x1.xup15.xmn.nsg13_lv_nmos[gm]+@n.x1.xup16.xmn.nsg13_lv_nmos[gm]+@n.x1.xup17.xmn.nsg13_lv_nmos[gm]+@n.x1.xup18.xmn.nsg13_lv_nmos[gm]+@n.x1.xup19.xmn.nsg13_lv_nmos[gm]+@n.x1.xup20.xmn.nsg13_lv_nmos[gm]+@n.x1.xup21.xmn.nsg13_lv_nmos[gm]+@n.x1.xup22.xmn.nsg13_lv_nmos[gm]+@n.x1.xup23.xmn.nsg13_lv_nmos[gm]+@n.x1.xup24.xmn.nsg13_lv_nmos[gm]+@n.x1.xup25.xmn.nsg13_lv_nmos[gm]+@n.x1.xup26.xmn.nsg13_lv_nmos[gm]+@n.x1.xup27.xmn.nsg13_lv_nmos[gm]+@n.x1.xup28.xmn.nsg13_lv_nmos[gm]+@n.x1.xup29.xmn.nsg13_lv_nmos[gm]
let gds4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gds]+@n.x1.xup0.xmp.nsg13_lv_pmos[gds]+@n.x1.xup1.xmn.nsg13_lv_nmos[gds]+@n.x1.xup1.xmp.nsg13_lv_pmos[gds]+@n.x1.xup2.xmn.nsg13_lv_nmos[gds]+@n.x1.xup2.xmp.nsg13_lv_pmos[gds]+@n.x1.xup3.xmn.nsg13_lv_nmos[gds]+@n.x1.xup3.xmp.nsg13_lv_pmos[gds]+@n.x1.xup4.xmn.nsg13_lv_nmos[gds]+@n.x1.xup4.xmp.nsg13_lv_pmos[gds]+@n.x1.xup5.xmn.nsg13_lv_nmos[gds]+@n.x1.xup5.xmp.nsg13_lv_pmos[gds]+@n.x1.xup6.xmn.nsg13_lv_nmos[gds]+@n.x1.xup6.xmp.nsg13_lv_pmos[gds]+@n.x1.xup7.xmn.nsg13_lv_nmos[gds]+@n.x1.xup7.xmp.nsg13_lv_pmos[gds]+@n.x1.xup8.xmn.nsg13_lv_nmos[gds]+@n.x1.xup8.xmp.nsg13_lv_pmos[gds]+@n.x1.xup9.xmn.nsg13_lv_nmos[gds]+@n.x1.xup9.xmp.nsg13_lv_pmos[gds]+@n.x1.xup10.xmn.nsg13_lv_nmos[gds]+@n.x1.xup10.xmp.nsg13_lv_pmos[gds]+@n.x1.xup11.xmn.nsg13_lv_nmos[gds]+@n.x1.xup11.xmp.nsg13_lv_pmos[gds]+@n.x1.xup12.xmn.nsg13_lv_nmos[gds]+@n.x1.xup12.xmp.nsg13_lv_pmos[gds]+@n.x1.xup13.xmn.nsg13_lv_nmos[gds]+@n.x1.xup13.xmp.nsg13_lv_pmos[gds]+@n.x1.xup14.xmn.nsg13_lv_nmos[gds]+@n.x1.xup14.xmp.nsg13_lv_pmos[gds]+@n.x1.xup15.xmn.nsg13_lv_nmos[gds]+@n.x1.xup15.xmp.nsg13_lv_pmos[gds]+@n.x1.xup16.xmn.nsg13_lv_nmos[gds]+@n.x1.xup16.xmp.nsg13_lv_pmos[gds]+@n.x1.xup17.xmn.nsg13_lv_nmos[gds]+@n.x1.xup17.xmp.nsg13_lv_pmos[gds]+@n.x1.xup18.xmn.nsg13_lv_nmos[gds]+@n.x1.xup18.xmp.nsg13_lv_pmos[gds]+@n.x1.xup19.xmn.nsg13_lv_nmos[gds]+@n.x1.xup19.xmp.nsg13_lv_pmos[gds]+@n.x1.xup20.xmn.nsg13_lv_nmos[gds]+@n.x1.xup20.xmp.nsg13_lv_pmos[gds]+@n.x1.xup21.xmn.nsg13_lv_nmos[gds]+@n.x1.xup21.xmp.nsg13_lv_pmos[gds]+@n.x1.xup22.xmn.nsg13_lv_nmos[gds]+@n.x1.xup22.xmp.nsg13_lv_pmos[gds]+@n.x1.xup23.xmn.nsg13_lv_nmos[gds]+@n.x1.xup23.xmp.nsg13_lv_pmos[gds]+@n.x1.xup24.xmn.nsg13_lv_nmos[gds]+@n.x1.xup24.xmp.nsg13_lv_pmos[gds]+@n.x1.xup25.xmn.nsg13_lv_nmos[gds]+@n.x1.xup25.xmp.nsg13_lv_pmos[gds]+@n.x1.xup26.xmn.nsg13_lv_nmos[gds]+@n.x1.xup26.xmp.nsg13_lv_pmos[gds]+@n.x1.xup27.xmn.nsg13_lv_nmos[gds]+@n.x1.xup27.xmp.nsg13_lv_pmos[gds]+@n.x1.xup28.xmn.nsg13_lv_nmos[gds]+@n.x1.xup28.xmp.nsg13_lv_pmos[gds]+@n.x1.xup29.xmn.nsg13_lv_nmos[gds]+@n.x1.xup29.xmp.nsg13_lv_pmos[gds]
echo "vcmi = $&v(vcmi)"
echo "vref1 = $&v(vref1)"
echo "v1cm = $&v(o1p1)"
echo "vo2 = $&v(x1.o2p)"
echo "vout = $&v(outp1)"
echo "vn4 = $&v(x1.n4p)"
echo "vtail1 = $&v(x1.tail1)"
echo "vtail2 = $&v(x1.tail2)"
echo "cm1 = $&v(cm1a)"
echo "cm23 = $&v(cm23a)"
let gm4_ms = gm4*1e3
let ro4_kohm = 1e-3/gds4
let idd_ma = -i(vdd1)*1e3
echo "gm4_code3_ms = $&gm4_ms"
echo "ro4_code3_kohm = $&ro4_kohm"
echo "idd_code3_ma = $&idd_ma"

* open loop; the loop gain of the flip-around is taken as 0.87 times it
ac dec 20 10 10g
let vd = v(outp1) - v(outn1)
let mag = db(vd)
let ph = 180/pi*cph(vd)
let a0 = -1
let ugf = -1
let ulg = -1
meas ac a0 find mag at=10 > /dev/null
meas ac ugf when mag=0 fall=1 > /dev/null
meas ac ulg when mag=1.21 fall=1 > /dev/null
if a0 > 0
  echo "dc_gain_db = $&a0"
end
if ugf > 0
  meas ac phu find ph at=ugf > /dev/null
  let gbw_mhz = ugf/1e6
  let pm_deg = 180 + phu
  echo "gbw_mhz = $&gbw_mhz"
  echo "pm_deg = $&pm_deg"
end
if ulg > 0
  meas ac phl find ph at=ulg > /dev/null
  let loop_mhz = ulg/1e6
  let pm_loop_deg = 180 + phl
  echo "loop_crossover_mhz = $&loop_mhz"
  echo "pm_loop_deg = $&pm_loop_deg"
end

* closed-loop step, 0.1% settling of the second step
tran 5p 80n 0 20p
let vd2 = v(outp2) - v(outn2)
let vstart = 1
let vfinal = -1
let tlast = -1
meas tran vstart find vd2 at=39.9n > /dev/null
meas tran vfinal avg vd2 from=76n to=80n > /dev/null
let err = abs(vd2 - vfinal)
meas tran tlast when err=1m fall=last > /dev/null
if vstart < 0
  echo "step_start_v = $&vstart"
end
if vfinal > 0
  echo "step_final_v = $&vfinal"
end
if tlast > 40n
  let settle_ns = (tlast - 40n)*1e9
  echo "settle_ns = $&settle_ns"
end

* gm4 at codes 0 and 7, supply current at code 7
alterparam code = 0
reset
op
let gm4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gm]+@n.x1.xup1.xmn.nsg13_lv_nmos[gm]+@n.x1.xup2.xmn.nsg13_lv_nmos[gm]+@n.x1.xup3.xmn.nsg13_lv_nmos[gm]+@n.x1.xup4.xmn.nsg13_lv_nmos[gm]+@n.x1.xup5.xmn.nsg13_lv_nmos[gm]+@n.x1.xup6.xmn.nsg13_lv_nmos[gm]+@n.x1.xup7.xmn.nsg13_lv_nmos[gm]+@n.x1.xup8.xmn.nsg13_lv_nmos[gm]+@n.x1.xup9.xmn.nsg13_lv_nmos[gm]+@n.x1.xup10.xmn.nsg13_lv_nmos[gm]+@n.x1.xup11.xmn.nsg13_lv_nmos[gm]+@n.x1.xup12.xmn.nsg13_lv_nmos[gm]+@n.x1.xup13.xmn.nsg13_lv_nmos[gm]+@n.x1.xup14.xmn.nsg13_lv_nmos[gm]+@n.x1.xup15.xmn.nsg13_lv_nmos[gm]+@n.x1.xup16.xmn.nsg13_lv_nmos[gm]+@n.x1.xup17.xmn.nsg13_lv_nmos[gm]+@n.x1.xup18.xmn.nsg13_lv_nmos[gm]+@n.x1.xup19.xmn.nsg13_lv_nmos[gm]+@n.x1.xup20.xmn.nsg13_lv_nmos[gm]+@n.x1.xup21.xmn.nsg13_lv_nmos[gm]+@n.x1.xup22.xmn.nsg13_lv_nmos[gm]+@n.x1.xup23.xmn.nsg13_lv_nmos[gm]+@n.x1.xup24.xmn.nsg13_lv_nmos[gm]+@n.x1.xup25.xmn.nsg13_lv_nmos[gm]+@n.x1.xup26.xmn.nsg13_lv_nmos[gm]+@n.x1.xup27.xmn.nsg13_lv_nmos[gm]+@n.x1.xup28.xmn.nsg13_lv_nmos[gm]+@n.x1.xup29.xmn.nsg13_lv_nmos[gm]
let gds4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gds]+@n.x1.xup0.xmp.nsg13_lv_pmos[gds]+@n.x1.xup1.xmn.nsg13_lv_nmos[gds]+@n.x1.xup1.xmp.nsg13_lv_pmos[gds]+@n.x1.xup2.xmn.nsg13_lv_nmos[gds]+@n.x1.xup2.xmp.nsg13_lv_pmos[gds]+@n.x1.xup3.xmn.nsg13_lv_nmos[gds]+@n.x1.xup3.xmp.nsg13_lv_pmos[gds]+@n.x1.xup4.xmn.nsg13_lv_nmos[gds]+@n.x1.xup4.xmp.nsg13_lv_pmos[gds]+@n.x1.xup5.xmn.nsg13_lv_nmos[gds]+@n.x1.xup5.xmp.nsg13_lv_pmos[gds]+@n.x1.xup6.xmn.nsg13_lv_nmos[gds]+@n.x1.xup6.xmp.nsg13_lv_pmos[gds]+@n.x1.xup7.xmn.nsg13_lv_nmos[gds]+@n.x1.xup7.xmp.nsg13_lv_pmos[gds]+@n.x1.xup8.xmn.nsg13_lv_nmos[gds]+@n.x1.xup8.xmp.nsg13_lv_pmos[gds]+@n.x1.xup9.xmn.nsg13_lv_nmos[gds]+@n.x1.xup9.xmp.nsg13_lv_pmos[gds]+@n.x1.xup10.xmn.nsg13_lv_nmos[gds]+@n.x1.xup10.xmp.nsg13_lv_pmos[gds]+@n.x1.xup11.xmn.nsg13_lv_nmos[gds]+@n.x1.xup11.xmp.nsg13_lv_pmos[gds]+@n.x1.xup12.xmn.nsg13_lv_nmos[gds]+@n.x1.xup12.xmp.nsg13_lv_pmos[gds]+@n.x1.xup13.xmn.nsg13_lv_nmos[gds]+@n.x1.xup13.xmp.nsg13_lv_pmos[gds]+@n.x1.xup14.xmn.nsg13_lv_nmos[gds]+@n.x1.xup14.xmp.nsg13_lv_pmos[gds]+@n.x1.xup15.xmn.nsg13_lv_nmos[gds]+@n.x1.xup15.xmp.nsg13_lv_pmos[gds]+@n.x1.xup16.xmn.nsg13_lv_nmos[gds]+@n.x1.xup16.xmp.nsg13_lv_pmos[gds]+@n.x1.xup17.xmn.nsg13_lv_nmos[gds]+@n.x1.xup17.xmp.nsg13_lv_pmos[gds]+@n.x1.xup18.xmn.nsg13_lv_nmos[gds]+@n.x1.xup18.xmp.nsg13_lv_pmos[gds]+@n.x1.xup19.xmn.nsg13_lv_nmos[gds]+@n.x1.xup19.xmp.nsg13_lv_pmos[gds]+@n.x1.xup20.xmn.nsg13_lv_nmos[gds]+@n.x1.xup20.xmp.nsg13_lv_pmos[gds]+@n.x1.xup21.xmn.nsg13_lv_nmos[gds]+@n.x1.xup21.xmp.nsg13_lv_pmos[gds]+@n.x1.xup22.xmn.nsg13_lv_nmos[gds]+@n.x1.xup22.xmp.nsg13_lv_pmos[gds]+@n.x1.xup23.xmn.nsg13_lv_nmos[gds]+@n.x1.xup23.xmp.nsg13_lv_pmos[gds]+@n.x1.xup24.xmn.nsg13_lv_nmos[gds]+@n.x1.xup24.xmp.nsg13_lv_pmos[gds]+@n.x1.xup25.xmn.nsg13_lv_nmos[gds]+@n.x1.xup25.xmp.nsg13_lv_pmos[gds]+@n.x1.xup26.xmn.nsg13_lv_nmos[gds]+@n.x1.xup26.xmp.nsg13_lv_pmos[gds]+@n.x1.xup27.xmn.nsg13_lv_nmos[gds]+@n.x1.xup27.xmp.nsg13_lv_pmos[gds]+@n.x1.xup28.xmn.nsg13_lv_nmos[gds]+@n.x1.xup28.xmp.nsg13_lv_pmos[gds]+@n.x1.xup29.xmn.nsg13_lv_nmos[gds]+@n.x1.xup29.xmp.nsg13_lv_pmos[gds]
let gm4_ms = gm4*1e3
let ro4_kohm = 1e-3/gds4
echo "gm4_code0_ms = $&gm4_ms"
echo "ro4_code0_kohm = $&ro4_kohm"
echo "vn4_code0 = $&v(x1.n4p)"
alterparam code = 7
reset
op
let gm4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gm]+@n.x1.xup1.xmn.nsg13_lv_nmos[gm]+@n.x1.xup2.xmn.nsg13_lv_nmos[gm]+@n.x1.xup3.xmn.nsg13_lv_nmos[gm]+@n.x1.xup4.xmn.nsg13_lv_nmos[gm]+@n.x1.xup5.xmn.nsg13_lv_nmos[gm]+@n.x1.xup6.xmn.nsg13_lv_nmos[gm]+@n.x1.xup7.xmn.nsg13_lv_nmos[gm]+@n.x1.xup8.xmn.nsg13_lv_nmos[gm]+@n.x1.xup9.xmn.nsg13_lv_nmos[gm]+@n.x1.xup10.xmn.nsg13_lv_nmos[gm]+@n.x1.xup11.xmn.nsg13_lv_nmos[gm]+@n.x1.xup12.xmn.nsg13_lv_nmos[gm]+@n.x1.xup13.xmn.nsg13_lv_nmos[gm]+@n.x1.xup14.xmn.nsg13_lv_nmos[gm]+@n.x1.xup15.xmn.nsg13_lv_nmos[gm]+@n.x1.xup16.xmn.nsg13_lv_nmos[gm]+@n.x1.xup17.xmn.nsg13_lv_nmos[gm]+@n.x1.xup18.xmn.nsg13_lv_nmos[gm]+@n.x1.xup19.xmn.nsg13_lv_nmos[gm]+@n.x1.xup20.xmn.nsg13_lv_nmos[gm]+@n.x1.xup21.xmn.nsg13_lv_nmos[gm]+@n.x1.xup22.xmn.nsg13_lv_nmos[gm]+@n.x1.xup23.xmn.nsg13_lv_nmos[gm]+@n.x1.xup24.xmn.nsg13_lv_nmos[gm]+@n.x1.xup25.xmn.nsg13_lv_nmos[gm]+@n.x1.xup26.xmn.nsg13_lv_nmos[gm]+@n.x1.xup27.xmn.nsg13_lv_nmos[gm]+@n.x1.xup28.xmn.nsg13_lv_nmos[gm]+@n.x1.xup29.xmn.nsg13_lv_nmos[gm]
let gds4 = @n.x1.xup0.xmn.nsg13_lv_nmos[gds]+@n.x1.xup0.xmp.nsg13_lv_pmos[gds]+@n.x1.xup1.xmn.nsg13_lv_nmos[gds]+@n.x1.xup1.xmp.nsg13_lv_pmos[gds]+@n.x1.xup2.xmn.nsg13_lv_nmos[gds]+@n.x1.xup2.xmp.nsg13_lv_pmos[gds]+@n.x1.xup3.xmn.nsg13_lv_nmos[gds]+@n.x1.xup3.xmp.nsg13_lv_pmos[gds]+@n.x1.xup4.xmn.nsg13_lv_nmos[gds]+@n.x1.xup4.xmp.nsg13_lv_pmos[gds]+@n.x1.xup5.xmn.nsg13_lv_nmos[gds]+@n.x1.xup5.xmp.nsg13_lv_pmos[gds]+@n.x1.xup6.xmn.nsg13_lv_nmos[gds]+@n.x1.xup6.xmp.nsg13_lv_pmos[gds]+@n.x1.xup7.xmn.nsg13_lv_nmos[gds]+@n.x1.xup7.xmp.nsg13_lv_pmos[gds]+@n.x1.xup8.xmn.nsg13_lv_nmos[gds]+@n.x1.xup8.xmp.nsg13_lv_pmos[gds]+@n.x1.xup9.xmn.nsg13_lv_nmos[gds]+@n.x1.xup9.xmp.nsg13_lv_pmos[gds]+@n.x1.xup10.xmn.nsg13_lv_nmos[gds]+@n.x1.xup10.xmp.nsg13_lv_pmos[gds]+@n.x1.xup11.xmn.nsg13_lv_nmos[gds]+@n.x1.xup11.xmp.nsg13_lv_pmos[gds]+@n.x1.xup12.xmn.nsg13_lv_nmos[gds]+@n.x1.xup12.xmp.nsg13_lv_pmos[gds]+@n.x1.xup13.xmn.nsg13_lv_nmos[gds]+@n.x1.xup13.xmp.nsg13_lv_pmos[gds]+@n.x1.xup14.xmn.nsg13_lv_nmos[gds]+@n.x1.xup14.xmp.nsg13_lv_pmos[gds]+@n.x1.xup15.xmn.nsg13_lv_nmos[gds]+@n.x1.xup15.xmp.nsg13_lv_pmos[gds]+@n.x1.xup16.xmn.nsg13_lv_nmos[gds]+@n.x1.xup16.xmp.nsg13_lv_pmos[gds]+@n.x1.xup17.xmn.nsg13_lv_nmos[gds]+@n.x1.xup17.xmp.nsg13_lv_pmos[gds]+@n.x1.xup18.xmn.nsg13_lv_nmos[gds]+@n.x1.xup18.xmp.nsg13_lv_pmos[gds]+@n.x1.xup19.xmn.nsg13_lv_nmos[gds]+@n.x1.xup19.xmp.nsg13_lv_pmos[gds]+@n.x1.xup20.xmn.nsg13_lv_nmos[gds]+@n.x1.xup20.xmp.nsg13_lv_pmos[gds]+@n.x1.xup21.xmn.nsg13_lv_nmos[gds]+@n.x1.xup21.xmp.nsg13_lv_pmos[gds]+@n.x1.xup22.xmn.nsg13_lv_nmos[gds]+@n.x1.xup22.xmp.nsg13_lv_pmos[gds]+@n.x1.xup23.xmn.nsg13_lv_nmos[gds]+@n.x1.xup23.xmp.nsg13_lv_pmos[gds]+@n.x1.xup24.xmn.nsg13_lv_nmos[gds]+@n.x1.xup24.xmp.nsg13_lv_pmos[gds]+@n.x1.xup25.xmn.nsg13_lv_nmos[gds]+@n.x1.xup25.xmp.nsg13_lv_pmos[gds]+@n.x1.xup26.xmn.nsg13_lv_nmos[gds]+@n.x1.xup26.xmp.nsg13_lv_pmos[gds]+@n.x1.xup27.xmn.nsg13_lv_nmos[gds]+@n.x1.xup27.xmp.nsg13_lv_pmos[gds]+@n.x1.xup28.xmn.nsg13_lv_nmos[gds]+@n.x1.xup28.xmp.nsg13_lv_pmos[gds]+@n.x1.xup29.xmn.nsg13_lv_nmos[gds]+@n.x1.xup29.xmp.nsg13_lv_pmos[gds]
let gm4_ms = gm4*1e3
let ro4_kohm = 1e-3/gds4
let idd_ma = -i(vdd1)*1e3
echo "gm4_code7_ms = $&gm4_ms"
echo "ro4_code7_kohm = $&ro4_kohm"
echo "vn4_code7 = $&v(x1.n4p)"
echo "idd_code7_ma = $&idd_ma"
.endc
.end
