* Three-stage DFCFC OTA, fully differential

* DFC unit: two fingers of the stage-3 half circuit, so node 4 sits at the output level.
* A unit is switched off by series switches in its supply legs. Its gates stay on o2 and
* vref1 and its drain on node 4, so C2 and C4 do not change with the code, and the fixed
* units carry the same switches held on, so every conducting unit is alike and node 4
* stays put at every code. The units of one enable group that lie in one drawn row share the
* nodes between their devices and switches (sourcen, sourcep, a rail along the row): those nodes
* sit at one voltage in every unit alike, and each shared stack extracts as one device and one
* switch of the summed width: the OTA extracts as 73 devices in place of 265, and the hold bench
* at tt took 126 s of CPU in place of 248 s (work tree on a6d53b6, OTA extracted).
.subckt ota_dfc_unit o2 n4 vref1 en enb sourcen sourcep vdd vss
XMN n4 o2 sourcen vss sg13_lv_nmos w=5.5u l=0.3u ng=2  ; two fingers of XM10, 48 uA and 0.58 mS at gm/ID 12
XMP n4 vref1 sourcep vdd sg13_lv_pmos w=5u l=0.3u ng=2  ; two fingers of XM12, same current density
XSN sourcen en vss vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 4 mV drop at 48 uA, a 4% current loss in every unit alike
XSP sourcep enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  ; 6 mV drop, degenerates XMP about as XSN does XMN
.ends ota_dfc_unit

.subckt ota inp inn outp outn o1p o1n cm1 cm23 vref1 itail1 itail2 en1 en1b en2 en2b en4 en4b eq eqb vdd vss

* stage-1 tail
* The reference sits under a replica of four fingers of each input device, so its drain
* follows tail1 and the 4:10 ratio holds even where the tail runs out of Vds at a low input
* common mode. The replica loop must follow a common-mode step of the summing nodes within a
* few ns: at 25 uA it rang near 18 MHz and held the output common-mode loop to 35 degrees.
XMT1D ref1 itail1 vss vss sg13_lv_nmos w=20u l=0.5u ng=8  ; 125 uA reference, eight of XMT1's twenty fingers (4:10)
XMT1 tail1 itail1 vss vss sg13_lv_nmos w=50u l=0.5u ng=20  ; 312.5 uA tail, gm/ID 10, may run below Vdsat: XMT1D follows it
XMR1P itail1 inp ref1 vss sg13_lv_nmos w=5.2u l=0.5u ng=4  ; 62.5 uA at the pair's current density, 0.4 of XM1
XMR1N itail1 inn ref1 vss sg13_lv_nmos w=5.2u l=0.5u ng=4  ; as XMR1P

* stage 1
* A short pair with a small gate: its gate leakage noise builds up on the summing nodes and its
* capacitance lowers the feedback factor, so a larger pair gave more output noise, not less.
XM1 o1n inp tail1 vss sg13_lv_nmos w=13u l=0.5u ng=10  ; gm1 1.44 mS at 156 uA, gm/ID 9.2 keeps Vdsat under Vds at ss_hot, L 0.5 um for a third less gate than at 0.7 um
XM2 o1p inn tail1 vss sg13_lv_nmos w=13u l=0.5u ng=10  ; as XM1
XM3 o1n cm1 vdd vdd sg13_lv_pmos w=37.5u l=1u ng=5  ; 156 uA load, five fingers at XR3's 31.25 uA, gm/ID 6, gm/gds 90 so the pair alone sets the stage gain
XM4 o1p cm1 vdd vdd sg13_lv_pmos w=37.5u l=1u ng=5  ; as XM3

* stage-2 tail
* A plain diode reference: one gated by stage 1, as stage 1's is by the inputs, has a DC state
* with stage 2 off whenever o1 sits high, which the operating point and a slow power-up can find.
XMT2D itail2 itail2 vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2  ; 30 uA diode, two fingers of XMT2
XMT2 tail2 itail2 vdd vdd sg13_lv_pmos w=180u l=0.3u ng=20  ; 300 uA tail, gm/ID 14 for a 0.15 V Vsd

* stage 2
XM6 o2p o1n tail2 tail2 sg13_lv_pmos w=78u l=0.4u ng=8  ; gm2 1.8 mS at 150 uA, gm/ID 12 for low Vsg, bulk on source, gm/gds 80
XM7 o2n o1p tail2 tail2 sg13_lv_pmos w=78u l=0.4u ng=8  ; as XM6
XM8 o2p cm23 load2p vss sg13_lv_nmos w=16u l=1u ng=2  ; 150 uA load, gm/ID 8 at L 1 um, over XM8S
XM8S load2p cm23 vss vss sg13_lv_nmos w=16u l=1u ng=2  ; the stack acts as a 2 um device and halves the load's gds
XM9 o2n cm23 load2n vss sg13_lv_nmos w=16u l=1u ng=2  ; as XM8
XM9S load2n cm23 vss vss sg13_lv_nmos w=16u l=1u ng=2  ; as XM8S

* stage 3
XM10 outn o2p vss vss sg13_lv_nmos w=110u l=0.3u ng=40  ; gm3 12 mS at 1 mA, gm/ID 12, L 0.3 um for gm/gds 22 at 0.16 pF
XM11 outp o2n vss vss sg13_lv_nmos w=110u l=0.3u ng=40  ; as XM10
XM12 outp o1n vdd vdd sg13_lv_pmos w=100u l=0.3u ng=40  ; 1 mA at Vsg = Vsg(XM6) + 0.15 V, gm/ID 7, gm/gds 42
XM13 outn o1p vdd vdd sg13_lv_pmos w=100u l=0.3u ng=40  ; as XM12

* Miller capacitors, top plate on the stage-1 output
XCM1P o1n outp cap_cmim w=36.5u l=36.5u  ; Cm1 2.0 pF, gm1/(2 pi Cm1) = 115 MHz: the stage-1 noise goes as kT/(beta Cm1), so speed comes from gm1
XCM1N o1p outn cap_cmim w=36.5u l=36.5u  ; as XCM1P

* damping-factor control, gm4 = (16 + 2 code) units per side, 0.58 mS each
* The noise at o2 falls with gm4 and is worst at the least damped code, so the units are doubled
* and code 1 starts at 18 of them. Fewer fixed units (10 or 12) put the tester's pick inside the
* range at tt and ss_hot but took the noise at code 1 to 247 and 250 uVrms at ff.
* Shared stacks, as layout/ota.py draws the rows: 1 units 0-9 and 2 units 10-15 (fixed), 3 units
* 16-17 (en1), 4 units 18-19 and 5 units 20-21 (en2), 6 units 22-29 (en4).
XUP0 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP1 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP2 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP3 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP4 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP5 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP6 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP7 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP8 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP9 o2p n4p vref1 vdd vss srcn1p srcp1p vdd vss ota_dfc_unit
XUP10 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP11 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP12 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP13 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP14 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP15 o2p n4p vref1 vdd vss srcn2p srcp2p vdd vss ota_dfc_unit
XUP16 o2p n4p vref1 en1 en1b srcn3p srcp3p vdd vss ota_dfc_unit
XUP17 o2p n4p vref1 en1 en1b srcn3p srcp3p vdd vss ota_dfc_unit
XUP18 o2p n4p vref1 en2 en2b srcn4p srcp4p vdd vss ota_dfc_unit
XUP19 o2p n4p vref1 en2 en2b srcn4p srcp4p vdd vss ota_dfc_unit
XUP20 o2p n4p vref1 en2 en2b srcn5p srcp5p vdd vss ota_dfc_unit
XUP21 o2p n4p vref1 en2 en2b srcn5p srcp5p vdd vss ota_dfc_unit
XUP22 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP23 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP24 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP25 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP26 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP27 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP28 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUP29 o2p n4p vref1 en4 en4b srcn6p srcp6p vdd vss ota_dfc_unit
XUN0 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN1 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN2 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN3 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN4 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN5 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN6 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN7 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN8 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN9 o2n n4n vref1 vdd vss srcn1n srcp1n vdd vss ota_dfc_unit
XUN10 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN11 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN12 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN13 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN14 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN15 o2n n4n vref1 vdd vss srcn2n srcp2n vdd vss ota_dfc_unit
XUN16 o2n n4n vref1 en1 en1b srcn3n srcp3n vdd vss ota_dfc_unit
XUN17 o2n n4n vref1 en1 en1b srcn3n srcp3n vdd vss ota_dfc_unit
XUN18 o2n n4n vref1 en2 en2b srcn4n srcp4n vdd vss ota_dfc_unit
XUN19 o2n n4n vref1 en2 en2b srcn4n srcp4n vdd vss ota_dfc_unit
XUN20 o2n n4n vref1 en2 en2b srcn5n srcp5n vdd vss ota_dfc_unit
XUN21 o2n n4n vref1 en2 en2b srcn5n srcp5n vdd vss ota_dfc_unit
XUN22 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN23 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN24 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN25 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN26 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN27 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN28 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
XUN29 o2n n4n vref1 en4 en4b srcn6n srcp6n vdd vss ota_dfc_unit
* Below the DFC's corner, 1/(ro4 (Cm2 + C4)) near 150 MHz, the units multiply Cm2 by their own gain
* and o2 sees about 10 pF. With the pull-ups' feedforward this puts a zero near
* gm2 gm3/(gm12 Cm2 (1 + gm4 ro4)) below the crossover, and the closed loop puts a pole beside it.
* Cm2 is chosen where the two nearly meet at this stage-1 current.
XCM2P o2p n4p cap_cmim w=21.4u l=21.4u  ; Cm2 0.69 pF: 0.6 and 0.65 pF left -0.47 and -0.25 mV at 12 ns at tt, 0.73 pF +0.04 mV of the other sign
XCM2N o2n n4n cap_cmim w=21.4u l=21.4u  ; as XCM2P

* track-phase equalisers
XEQ1N o1p eq o1n vss sg13_lv_nmos w=4u l=0.13u ng=1  ; 4 um: at 1 um the last level's charge was still 4 mV at the end of track, and the next hold settled it as a slow tail
XEQ1P o1p eqb o1n vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; as XEQ1N
XEQ2N o2p eq o2n vss sg13_lv_nmos w=24u l=0.13u ng=4  ; 24 um: o2 sits where both devices have little drive at ss_cold, and with Cm1 at 2 pF a 12 um one left 5 mV of the last level on the outputs there
XEQ2P o2p eqb o2n vdd sg13_lv_pmos w=24u l=0.13u ng=4  ; as XEQ2N
XEQ4N n4p eq n4n vss sg13_lv_nmos w=6u l=0.13u ng=4  ; node 4 carried 229 mV of the last level into the hold at ss_cold; a few kohm clears it within the track phase, so no PMOS

.ends ota
