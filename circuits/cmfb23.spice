* Output switched-capacitor common-mode feedback, acting on the stage-2 loads
.subckt cmfb23 outp outn cm23 vcmo vb23 ph1 ph1b ph2 ph2b vdd vss

* Two refresh sets swap every phase, as in cmfb1. The output-side switches are
* transmission gates because the outputs swing 0.24 to 0.96 V; the control side
* stays near vb23 (0.3 to 0.7 V) and uses a lone NMOS.

* sense
XCSP ctl outp cap_cmim w=12u l=12u  ; about 220 fF, 11% of the 2 pF load: at 97 fF the loop had 43 degrees at ss_cold, code 7
XCSN ctl outn cap_cmim w=12u l=12u  ; matched to XCSP

* set a: refresh in ph1, share in ph2
XCAP control_ap level_ap cap_cmim w=7.2u l=7.2u  ; about 80 fF, a quarter of the Cs error removed per share: at 50 fF the output common mode was still 32 mV off after six holds at ss_hot
XCAN control_an level_an cap_cmim w=7.2u l=7.2u  ; matched to XCAP
XM1 level_ap ph1 vcmo vss sg13_lv_nmos w=2u l=0.13u  ; with XM2 46 kohm at 0.54 V ss_cold, the worst point
XM2 level_ap ph1b vcmo vdd sg13_lv_pmos w=4u l=0.13u  ; PMOS 1.5 times weaker than NMOS there
XM3 level_an ph1 vcmo vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM4 level_an ph1b vcmo vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM5 control_ap ph1 vb23 vss sg13_lv_nmos w=1u l=0.13u  ; 5 kohm at 0.3 V ss_cold, 3 kohm at 0.65 V ff_hot
XM6 control_an ph1 vb23 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5
XM7 level_ap ph2 outp vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM8 level_ap ph2b outp vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM9 level_an ph2 outn vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM10 level_an ph2b outn vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM11 control_ap ph2 ctl vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5
XM12 control_an ph2 ctl vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5

* set b: refresh in ph2, share in ph1
XCBP control_bp level_bp cap_cmim w=7.2u l=7.2u  ; same as set a
XCBN control_bn level_bn cap_cmim w=7.2u l=7.2u  ; same as set a
XM13 level_bp ph2 vcmo vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM14 level_bp ph2b vcmo vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM15 level_bn ph2 vcmo vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM16 level_bn ph2b vcmo vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM17 control_bp ph2 vb23 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5
XM18 control_bn ph2 vb23 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5
XM19 level_bp ph1 outp vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM20 level_bp ph1b outp vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM21 level_bn ph1 outn vss sg13_lv_nmos w=2u l=0.13u  ; same as XM1
XM22 level_bn ph1b outn vdd sg13_lv_pmos w=4u l=0.13u  ; same as XM2
XM23 control_bp ph1 ctl vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5
XM24 control_bn ph1 ctl vss sg13_lv_nmos w=1u l=0.13u  ; same as XM5

* Inverting stage. At ctl = vb23 the PMOS runs at the vb23 reference density and the
* diode stack at the stage-2 load density, so the loads carry 150 uA. The loads are
* stacks of two w=16u l=1u devices, 480 fF of gate on cm23 in all; 160 uA puts the
* cm23 pole near 210 MHz (120 MHz at 80 uA).
XM25 cm23 ctl vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16  ; 320 uA: 16 fingers of the w=2u vb23 diode at 20 uA each
XM26 cm23 cm23 replica vss sg13_lv_nmos w=34.12u l=1u ng=4  ; 320 uA: the load stack's upper device, 8 um fingers scaled by 16/15
XM27 replica cm23 vss vss sg13_lv_nmos w=34.12u l=1u ng=4  ; lower device of the stack, as XM26
.ends cmfb23
