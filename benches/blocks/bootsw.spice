bootsw block bench: transient on-resistance, device stress, off feedthrough
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}
Vground vss 0 0

* clocks standing in for clkbuf: 20 MS/s, high 24 ns, 150 ps edges
Vph ph 0 pulse(0 {vdd} 25n 150p 150p 23.85n 50n)
Vphb phb 0 pulse({vdd} 0 25n 150p 150p 23.85n 50n)

* on-resistance: 10 mV across each switch
Vin03 in03 0 0.3
Vout03 out03 0 0.31
X03 in03 out03 ph phb vdd vss bootsw
Vin06 in06 0 0.6
Vout06 out06 0 0.61
X06 in06 out06 ph phb vdd vss bootsw
Vin09 in09 0 0.9
Vout09 out09 0 0.91
X09 in09 out09 ph phb vdd vss bootsw

* top of the input range at this supply
Vinhi inhi 0 {vdd/2+0.3}
Vouthi outhi 0 {vdd/2+0.31}
Xhi inhi outhi ph phb vdd vss bootsw

* feedthrough and leakage: 1 pF held at the top of the range while the source steps down by 0.6 V
Vstep source 0 pwl(0 {vdd/2+0.3} 102n {vdd/2+0.3} 102.15n {vdd/2-0.3})
Rsource source inft 50
Xft inft outft ph phb vdd vss bootsw
Chold outft 0 1p

.control
save ph phb vdd vss i(Vout03) i(Vout06) i(Vout09) i(Vouthi) in06 x06.gate inhi outhi inft outft
+ xhi.gate xhi.boost xhi.bottom xhi.pgate xhi.keep xhi.release xft.gate xft.boost xft.bottom xft.pgate xft.keep xft.release
tran 5p 150n 0 20p

* on-resistance late in the second on phase
meas tran iavg03 avg i(Vout03) from=90n to=98n
meas tran iavg06 avg i(Vout06) from=90n to=98n
meas tran iavg09 avg i(Vout09) from=90n to=98n
meas tran iavghi avg i(Vouthi) from=90n to=98n
let ron_mv03 = 0.01/abs(iavg03)
let ron_mv06 = 0.01/abs(iavg06)
let ron_mv09 = 0.01/abs(iavg09)
let ron_hi = 0.01/abs(iavghi)
echo "ron_mv03 = $&ron_mv03"
echo "ron_mv06 = $&ron_mv06"
echo "ron_mv09 = $&ron_mv09"
echo "ron_hi = $&ron_hi"
meas tran supply find v(vdd) at=1n
let vin_hi = supply/2+0.3
echo "vin_hi = $&vin_hi"

* main device gate drive in the on phase
meas tran gate06 avg v(x06.gate) from=90n to=98n
let vgs_mv06 = gate06-0.6
echo "vgs_mv06 = $&vgs_mv06"

* turn-off: phb at mid-supply to the gate one threshold above the 0.6 V input
meas tran phb_rise when v(phb)=0.5*v(vdd) rise=2
meas tran gate_fall when v(x06.gate)=1.05 fall=2
let turn_off_ps = (gate_fall-phb_rise)*1e12
echo "turn_off_ps = $&turn_off_ps"

* off feedthrough and leakage of the held 1 pF
meas tran held_before find v(outft) at=101.5n
meas tran held_after find v(outft) at=104n
meas tran held_end find v(outft) at=124n
let feedthrough = (held_after-held_before)/(-0.6)
let injection_mv = (held_before-vin_hi)*1e3
echo "injection_mv = $&injection_mv"
let leak_na = abs(held_end-held_after)*1p/20n*1e9
echo "feedthrough = $&feedthrough"
echo "leak_na = $&leak_na"

* worst gate-drain or gate-source voltage of any device
set pairs = ( xhi.gate inhi xhi.gate outhi xhi.gate xhi.boost xhi.gate vdd xhi.release xhi.bottom xhi.release vss )
set pairs = ( $pairs xhi.gate xhi.bottom xhi.pgate xhi.gate xhi.pgate xhi.boost ph xhi.pgate ph xhi.bottom vdd xhi.gate )
set pairs = ( $pairs vdd xhi.keep phb xhi.keep phb vss phb vdd xhi.keep xhi.release xhi.keep vss )
set pairs = ( $pairs xhi.keep vdd )
set pairs = ( $pairs xft.gate inft xft.gate outft xft.gate xft.boost xft.gate vdd xft.release xft.bottom xft.release vss )
set pairs = ( $pairs xft.gate xft.bottom xft.pgate xft.gate xft.pgate xft.boost ph xft.pgate ph xft.bottom vdd xft.gate )
set pairs = ( $pairs vdd xft.keep phb xft.keep phb vss phb vdd xft.keep xft.release xft.keep vss )
set pairs = ( $pairs xft.keep vdd )
let worst = 0
let k = 0
repeat 38
  let ia = 2*k+1
  let ib = 2*k+2
  set na = $pairs[$&ia]
  set nb = $pairs[$&ib]
  let stress = vecmax(abs(v($na)-v($nb)))
  if stress > worst
    let worst = stress
    set worst_pair = "$na $nb"
  end
  let k = k+1
end
echo "stress_oxide = $&worst"
echo "stress_oxide_pair = $worst_pair"

* worst drain-source voltage of any device
set pairs = ( inhi outhi xhi.boost vdd xhi.bottom vss inhi xhi.bottom xhi.gate xhi.boost xhi.pgate xhi.bottom )
set pairs = ( $pairs xhi.pgate xhi.boost xhi.gate xhi.keep xhi.keep vss xhi.keep vdd xhi.release vss xhi.release vdd )
set pairs = ( $pairs inft outft xft.boost vdd xft.bottom vss inft xft.bottom xft.gate xft.boost xft.pgate xft.bottom )
set pairs = ( $pairs xft.pgate xft.boost xft.gate xft.keep xft.keep vss xft.keep vdd xft.release vss xft.release vdd )
let worst = 0
let k = 0
repeat 24
  let ia = 2*k+1
  let ib = 2*k+2
  set na = $pairs[$&ia]
  set nb = $pairs[$&ib]
  let stress = vecmax(abs(v($na)-v($nb)))
  if stress > worst
    let worst = stress
    set worst_pair = "$na $nb"
  end
  let k = k+1
end
echo "stress_ds = $&worst"
echo "stress_ds_pair = $worst_pair"

* the keeper cascode holds more than vdd only while the boosted gate starts to fall
let cascode_vds = v(xhi.gate)-v(xhi.keep)
meas tran over_start when cascode_vds=supply rise=last
meas tran over_end when cascode_vds=supply fall=last
let cascode_over_ps = (over_end-over_start)*1e12
echo "cascode_over_ps = $&cascode_over_ps"
let main_vgs = vecmax(v(xhi.gate)-v(inhi))
let main_vgd = vecmax(v(xhi.gate)-v(outhi))
echo "main_vgs_max = $&main_vgs"
echo "main_vgd_max = $&main_vgd"
.endc
.end
