* Stage-1 switched-capacitor common-mode feedback
.subckt cmfb1 o1p o1n cm1 vref1 vb1 ph1 ph1b ph2 ph2b vdd vss

* Two refresh sets swap every phase, so o1 sees the same Cs + Cr in track and hold
* and the control is refreshed twice a period. ph1b and ph2b stay unused: the nodes
* sit at 0.35 to 0.85 V, where a lone NMOS with its gate at vdd still conducts.

* sense
XCSP cm1 o1p cap_cmim w=8u l=8u  ; 97 fF: sense load on o1 kept under 0.15 pF with Cr
XCSN cm1 o1n cap_cmim w=8u l=8u  ; 97 fF, matched to XCSP

* set a: refresh in ph1, share in ph2
XCAP control_ap level_ap cap_cmim w=5.7u l=5.7u  ; 50 fF: one third of the Cs error removed per share
XCAN control_an level_an cap_cmim w=5.7u l=5.7u  ; 50 fF, matched to XCAP
XM1 level_ap ph1 vref1 vss sg13_lv_nmos w=1u l=0.13u  ; 17 kohm at 0.45 V ss_cold, 27 kohm at 0.85 V ff_hot
XM2 control_ap ph1 vb1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM3 level_an ph1 vref1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM4 control_an ph1 vb1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM5 level_ap ph2 o1p vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM6 control_ap ph2 cm1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM7 level_an ph2 o1n vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM8 control_an ph2 cm1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1

* set b: refresh in ph2, share in ph1
XCBP control_bp level_bp cap_cmim w=5.7u l=5.7u  ; 50 fF, same as set a
XCBN control_bn level_bn cap_cmim w=5.7u l=5.7u  ; 50 fF, same as set a
XM9 level_bp ph2 vref1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM10 control_bp ph2 vb1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM11 level_bn ph2 vref1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM12 control_bn ph2 vb1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM13 level_bp ph1 o1p vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM14 control_bp ph1 cm1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM15 level_bn ph1 o1n vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
XM16 control_bn ph1 cm1 vss sg13_lv_nmos w=1u l=0.13u  ; same as XM1
.ends cmfb1
