* bootsw: bootstrapped NMOS switch, conducts while ph is high
.subckt bootsw in out ph phb vdd vss

* main switch
XMS in gate out vss sg13_lv_nmos w=48u l=0.13u ng=8  ; Ron*W 1.2 kohm*um at Vgs 0.95 (bootstrapped, body effect at mid-scale): about 25 ohm, and under 50 at the top of the range at ss, 1.08 V, 85 C

* bootstrap capacitor and its recharge
XCB boost bottom cap_cmim w=18.3u l=18.3u  ; 0.5 pF, four times the gate net with its drawn wiring (about 130 fF), so the gate rises about 0.8 vdd above the input
XMC boost gate vdd boost sg13_lv_pmos w=1u l=0.13u  ; Ron*W 2.3 kohm*um: 0.5 pF recharged in about 1.2 ns of the 24 ns off phase
XMB bottom release vss vss sg13_lv_nmos w=6u l=0.13u  ; Ron*W 0.74 kohm*um: 120 ohm; wider grounds the plate faster than the gate can follow it through XMT

* bottom-plate release, an inverter of ph that rises fast and falls slowly
* At turn-on the slow fall holds the bottom plate at vss until the gate has taken its charge, so the
* plate is not pulled below vss. At turn-off the fast rise grounds the plate first, and the gate
* follows it down through XMT to the boost voltage, under vdd.
XRN release ph vss vss sg13_lv_nmos w=0.5u l=0.4u  ; weak on purpose: release falls about 100 ps after ph rises
XRP release ph vdd vdd sg13_lv_pmos w=4u l=0.13u  ; drives the 6 um XMB gate (about 6 fF) up within about 30 ps

* on phase: bottom plate to the input, top plate to the gate
XMI in gate bottom vss sg13_lv_nmos w=4u l=0.13u  ; Ron*W 0.87 kohm*um: 220 ohm, bottom net of about 50 fF tracks in 11 ps
XMT gate pgate boost boost sg13_lv_pmos w=4u l=0.13u  ; Ron*W 2.3 kohm*um: 580 ohm into the 40 fF gate net, so the gate keeps up with the plate at turn-off
XMN pgate ph bottom vss sg13_lv_nmos w=2u l=0.13u  ; starts the turn-on, stronger than XMP by about six
XMF pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u  ; holds pgate at the bottom plate when the input is too high for XMN
XMP pgate gate boost boost sg13_lv_pmos w=0.5u l=0.13u  ; off phase: pgate to the top plate, keeps XMT off

* keeper: gate to the bottom plate at turn-off, then to vss with it
* keep is pulled to the bottom plate and never to vss directly. While the gate is boosted the plate
* sits at the input, so XMK holds at most the boost voltage (gate less plate) from drain to source.
XMK gate vdd keep vss sg13_lv_nmos w=8u l=0.13u  ; cascode, Ron*W 0.74 kohm*um: 90 ohm, carries the plate's share of the gate charge
XKN keep phb bottom vss sg13_lv_nmos w=4u l=0.13u  ; off phase: keep at the grounded plate
XKQ keep ph bottom vdd sg13_lv_pmos w=4u l=0.13u  ; turn-off: takes keep down to the plate at a high input, where XKN has little Vgs
XKP keep phb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; on phase: keep at vdd, so XMK holds only the input level across it; small net

.ends bootsw
