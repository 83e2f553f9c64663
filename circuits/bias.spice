* Bias currents, replica references, output common mode and trim enables
.subckt bias iref trim0 trim1 trim2 itail1 itail2 en1 en1b en2 en2b en4 en4b vcmi vref1 vcmo vb1 vb23 vdd vss

* The NMOS mirror fingers are all 0.75 um and the PMOS ones 1.85 um wide, 2.5 uA
* each, so every ratio is a finger count (the vb1 sink has 0.78 um fingers for 12.5 units). The NMOS mirror is a low-voltage cascode:
* every mirror drain sits at the 0.15 V drop across XR8, so the ratios hold from
* the 0.35 V vb23 pin at ss_cold to the 0.92 V itail2 pin at ff_hot.

* reference diode and sinks
XN0 foot_reference iref vss vss sg13_lv_nmos w=3u l=1u ng=4  ; 10 uA diode, gm/ID 12, Vgs 0.37 V, L 1 um for matching
XN1 foot_tail2 iref vss vss sg13_lv_nmos w=9u l=1u ng=12  ; 30 uA sunk from the stage-2 tail diode
XN2 foot_vb23 iref vss vss sg13_lv_nmos w=6u l=1u ng=8  ; 20 uA for the vb23 diode
XN3 foot_vref1 iref vss vss sg13_lv_nmos w=7.5u l=1u ng=10  ; 25 uA for the stage-3 replica
XN4 foot_vb1 iref vss vss sg13_lv_nmos w=9.375u l=1u ng=12  ; 31.25 uA for the stage-1 load replica, 0.78 um fingers
XN5 foot_mirror iref vss vss sg13_lv_nmos w=3u l=1u ng=4  ; 10 uA into the PMOS diode

* cascodes, 2.5 uA per 0.75 um finger like the mirror
XK0 iref cascode foot_reference vss sg13_lv_nmos w=3u l=0.5u ng=4  ; gm/ID 14, Vdsat 0.14 V, gm/gds 19
XK1 itail2 cascode foot_tail2 vss sg13_lv_nmos w=9u l=0.5u ng=12  ; as XK0
XK2 vb23 cascode foot_vb23 vss sg13_lv_nmos w=6u l=0.5u ng=8  ; as XK0
XK3 vref1 cascode foot_vref1 vss sg13_lv_nmos w=7.5u l=0.5u ng=10  ; as XK0
XK4 vb1 cascode foot_vb1 vss sg13_lv_nmos w=9.375u l=0.5u ng=12  ; as XK0
XK5 mirror cascode foot_mirror vss sg13_lv_nmos w=3u l=0.5u ng=4  ; as XK0
XK6 cascode cascode drop vss sg13_lv_nmos w=3u l=0.5u ng=4  ; cascode copy at the same density and body bias
XR8 drop vss vss rppd w=0.5u l=29u  ; 15 kohm, 0.15 V at 10 uA: the mirror drain level

* The cascode bias is fed through the PMOS mirror, which the cascodes feed in turn,
* so the loop also rests with no current. With the cascodes off iref has nowhere to
* go and the pin rises; XS0 then lifts the cascode gate. Running, its gate sits
* 0.14 V below its source and it is off.
XS0 vdd iref cascode vss sg13_lv_nmos w=0.5u l=1u  ; start-up, weak on purpose

* PMOS sources
XP0 mirror mirror vdd vdd sg13_lv_pmos w=7.4u l=1u ng=4  ; 10 uA diode, gm/ID 10, Vdsat 0.19 V, gm/gds 138
XP1 itail1 mirror vdd vdd sg13_lv_pmos w=92.5u l=1u ng=50  ; 125 uA into the stage-1 tail reference, which must follow the input common mode fast
XP2 vcmi mirror vdd vdd sg13_lv_pmos w=9.25u l=1u ng=5  ; 12.5 uA for the input-pair replica, 0.3 V of Vsd left at ss_cold
XP3 cascode mirror vdd vdd sg13_lv_pmos w=7.4u l=1u ng=4  ; 10 uA for the cascode bias

* replica references
XR1 vb23 vb23 vdd vdd sg13_lv_pmos w=2u l=0.5u  ; 20 uA, the density cmfb23's inverter copies
XR2 vref1 vref1 vdd vdd sg13_lv_pmos w=2.5u l=0.3u  ; one of the 40 fingers of the stage-3 pull-up at 1 mA/40
XR3 vb1 vb1 vdd vdd sg13_lv_pmos w=7.5u l=1u  ; one of the 5 fingers of the stage-1 load at 156 uA/5
XR4 vcmi vcmi shift vss sg13_lv_nmos w=1.04u l=0.5u  ; 12.5 uA at the input device's 12 uA/um, body on vss like the pair
XR5 shift vss vss rppd w=0.5u l=18.6u  ; 9.6 kohm: 0.12 V under the replica; more takes the pair out of saturation at ss_hot

* decoupling
XC1 vref1 vdd cap_cmim w=18u l=18u  ; 0.5 pF: keeps the DFC gate and refresh kicks off vref1
XC2 vcmi vss cap_cmim w=25.8u l=25.8u  ; 1 pF: the node is 26 kohm and takes the reset switches' charge

* output common mode
XR6 vdd vcmo vss rppd w=0.5u l=98u  ; 50 kohm, 12 uA through the divider at tt
XR7 vcmo vss vss rppd w=0.5u l=98u  ; matched to XR6
XC3 vcmo vss cap_cmim w=36.5u l=36.5u  ; 2 pF: 25 ns against the refresh sets of cmfb23

* trim enables, en1 from trim0, en2 from trim1, en4 from trim2
XT0N en1b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT0P en1b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
XT1N en1 en1b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT1P en1 en1b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
XT2N en2b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT2P en2b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
XT3N en2 en2b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT3P en2 en2b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
XT4N en4b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT4P en4b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
XT5N en4 en4b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, minimum drive
XT5P en4 en4b vdd vdd sg13_lv_pmos w=1u l=0.13u  ; static, minimum drive
.ends bias
