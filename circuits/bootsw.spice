* bootsw: bootstrapped NMOS switch, conducts while ph is high
.subckt bootsw in out ph phb vdd vss

* main switch
XMS in gate out vss sg13_lv_nmos w=40u l=0.13u ng=8  ; Ron*W 1.2 kohm*um at Vgs 0.95 (bootstrapped, body effect at mid-scale): about 30 ohm

* bootstrap capacitor and its recharge
XCB boost bottom cap_cmim w=16.3u l=16.3u  ; 0.4 pF, ten times the gate net (about 40 fF), so the gate reaches about 0.9 vdd
XMC boost gate vdd boost sg13_lv_pmos w=1u l=0.13u  ; Ron*W 2.3 kohm*um: 0.4 pF recharged in about 1 ns of the 24 ns off phase
XMB bottom release vss vss sg13_lv_nmos w=6u l=0.13u  ; Ron*W 0.74 kohm*um: 120 ohm holds the bottom plate near vss while the gate takes about 0.5 mA at turn-on

* bottom-plate release, one inverter after keep
* XMB lets go of the bottom plate only after the gate has taken its charge, so the bottom plate
* cannot be pulled below vss at turn-on; at turn-off it grabs the plate only after the keeper has started.
XRN release keep vss vss sg13_lv_nmos w=1u l=0.13u  ; drives the 6 um XMB gate (about 5 fF)
XRP release keep vdd vdd sg13_lv_pmos w=2u l=0.13u  ; twice XRN for PMOS mobility

* on phase: bottom plate to the input, top plate to the gate
XMI in gate bottom vss sg13_lv_nmos w=4u l=0.13u  ; Ron*W 0.87 kohm*um: 220 ohm, bottom net of about 50 fF tracks in 11 ps
XMT gate pgate boost boost sg13_lv_pmos w=2u l=0.13u  ; Ron*W 2.3 kohm*um: 1.1 kohm into the 40 fF gate net, 45 ps; wider pulls the bottom plate below vss at turn-on
XMN pgate ph bottom vss sg13_lv_nmos w=2u l=0.13u  ; starts the turn-on, stronger than XMP by about six
XMF pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u  ; holds pgate at the bottom plate when the input is too high for XMN
XMP pgate gate boost boost sg13_lv_pmos w=0.5u l=0.13u  ; off phase: pgate to the top plate, keeps XMT off

* keeper: gate to vss in the off phase
XMK gate vdd keep vss sg13_lv_nmos w=4u l=0.13u  ; cascode, so keep never sees the boosted gate; Ron*W 0.74 kohm*um: 40 fF in 20 ps
XKN keep phb vss vss sg13_lv_nmos w=4u l=0.13u  ; in series with XMK, same width
XKP keep phb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; on phase: keep at vdd, so XMK holds only the input level across it; small net

.ends bootsw
