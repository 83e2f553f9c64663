fa_caps bench: each summing node's capacitance to the reset clock and to its own plate
.include $ROOT/circuits/fa_caps.spice

* hold state: the resets off, every other node at mid-supply and AC ground
.param clock_ac=1 platep_ac=0 platen_ac=0
Vclock p1ab 0 dc {vdd} ac {clock_ac}
Vcmi vcmi 0 {vdd/2}
Vsump sump 0 {vdd/2}
Vsumn sumn 0 {vdd/2}
Vplatep platep 0 dc {vdd/2} ac {platep_ac}
Vplaten platen 0 dc {vdd/2} ac {platen_ac}
Xdut sump sumn platep platen vcmi p1ab 0 fa_caps

.control
set wr_singlescale
set wr_vecnames

* one drive at a time: the clock, then each plate
ac dec 1 1meg 100meg
let sump_current = i(vsump)
let sumn_current = i(vsumn)
wrdata clock.txt sump_current sumn_current
destroy all

alterparam clock_ac = 0
alterparam platep_ac = 1
reset
ac dec 1 1meg 100meg
let sump_current = i(vsump)
let sumn_current = i(vsumn)
wrdata platep.txt sump_current sumn_current
destroy all

alterparam platep_ac = 0
alterparam platen_ac = 1
reset
ac dec 1 1meg 100meg
let sump_current = i(vsump)
let sumn_current = i(vsumn)
wrdata platen.txt sump_current sumn_current
.endc
.end
