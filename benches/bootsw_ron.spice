bootsw_ron: on-resistance of the bootstrapped switch at the top of the input range, clock running
.include $ROOT/circuits/bootsw.spice
.option method=gear reltol=1e-4

Vsupply vdd 0 {vdd}

* 20 MS/s from 50 ohm sources with 150 ps edges, ph high from 25 to 49 ns and from 75 to 99 ns
Vph ph_source 0 pulse(0 {vdd} 25n 150p 150p 23.85n 50n)
Vphb phb_source 0 pulse({vdd} 0 25n 150p 150p 23.85n 50n)
Rph ph_source ph 50
Rphb phb_source phb 50

* Two switches from vdd/2 + 0.3 V, with 10 mV across each in opposite directions. The
* difference of their currents leaves out the leakage into their outputs, which flows the same
* way in both and outweighs the channel of a switch that is off.
Vin in 0 {vdd/2+0.3}
Vhigh high 0 {vdd/2+0.31}
Vlow low 0 {vdd/2+0.29}
Xhigh in high ph phb vdd 0 bootsw
Xlow in low ph phb vdd 0 bootsw

.control
set wr_singlescale
set wr_vecnames
save ph high low i(vhigh) i(vlow)
tran 5p 100n 0 20p
wrdata ron.txt v(ph) v(high) v(low) i(vhigh) i(vlow)
.endc
.end
