* fa_caps: sampling capacitors and summing-node resets of the flip-around network
.subckt fa_caps sump sumn platep platen vcmi p1ab vss

* sampling capacitors, top plate on the summing node, bottom plate on the driven side
XCSP sump platep cap_cmim w=25.8u l=25.8u  ; 1.0 pF
XCSN sumn platen cap_cmim w=25.8u l=25.8u  ; 1.0 pF

* summing-node reset to vcmi, opened by p1a ahead of the input switches
* The n-wells sit on vcmi, not vdd, so the reset devices have no body effect at the 0.75 V source.
* vss only ties the substrate under the layout.
XRSP sump p1ab vcmi vcmi sg13_lv_pmos w=40u l=0.13u ng=8  ; Ron*W 14 kohm*um at |Vgs| 0.65 (ss_cold tables less 70 mV): 350 ohm, 0.35 ns with 1 pF
XRSN sumn p1ab vcmi vcmi sg13_lv_pmos w=40u l=0.13u ng=8  ; as XRSP

.ends fa_caps
