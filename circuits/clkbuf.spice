* clkbuf: true and complement drivers of the three phases
.subckt clkbuf ph1 ph1a ph2 p1 p1b p1a p1ab p2 p2b vdd vss

* Each phase: an input inverter, then the true output through an always-on transmission gate and
* one inverter, the complement through two inverters. The transmission gate stands in for the extra
* inverter of the complement path, so both outputs switch within a few ps of each other.
* Every output stage sees the same fanout, so the three phases keep their input timing.

* ph1 to p1, p1b (about 50 fF each)
XA1N ph1_inv ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; input stage, 1 fF on the bench's 50 ohm
XA1P ph1_inv ph1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; three times XA1N: PMOS Ron*W 2.3 against NMOS 0.74 kohm*um
XT1N ph1_inv vdd ph1_pass vss sg13_lv_nmos w=1u l=0.13u  ; delay match for one inverter stage
XT1P ph1_inv vss ph1_pass vdd sg13_lv_pmos w=1u l=0.13u  ; delay match, PMOS half of the gate
XB1N p1 ph1_pass vss vss sg13_lv_nmos w=2u l=0.13u  ; Ron*W 0.74 kohm*um: 370 ohm, 50 fF in 18 ps
XB1P p1 ph1_pass vdd vdd sg13_lv_pmos w=6u l=0.13u  ; Ron*W 2.3 kohm*um: 375 ohm, rise matches fall
XC1N ph1_mid ph1_inv vss vss sg13_lv_nmos w=0.6u l=0.13u  ; drives the 5 fF of XD1, fanout about 3
XC1P ph1_mid ph1_inv vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; four times XC1N: a fast rise and slow fall here cancel the rise-fall offset of the true path
XD1N p1b ph1_mid vss vss sg13_lv_nmos w=2u l=0.13u  ; same as XB1N, same load
XD1P p1b ph1_mid vdd vdd sg13_lv_pmos w=6u l=0.13u  ; same as XB1P

* ph1a to p1a (about 25 fF) and p1ab (about 80 fF, the reset PMOS gates)
XA2N ph1a_inv ph1a vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as XA1N
XA2P ph1a_inv ph1a vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; as XA1P
XT2N ph1a_inv vdd ph1a_pass vss sg13_lv_nmos w=1u l=0.13u  ; as XT1N
XT2P ph1a_inv vss ph1a_pass vdd sg13_lv_pmos w=1u l=0.13u  ; as XT1P
XB2N p1a ph1a_pass vss vss sg13_lv_nmos w=1u l=0.13u  ; half of XB1N for half the load
XB2P p1a ph1a_pass vdd vdd sg13_lv_pmos w=3u l=0.13u  ; three times XB2N
XC2N ph1a_mid ph1a_inv vss vss sg13_lv_nmos w=1.1u l=0.13u  ; 1.6 times XC1N for the larger XD2
XC2P ph1a_mid ph1a_inv vdd vdd sg13_lv_pmos w=3.2u l=0.13u  ; three times XC2N
XD2N p1ab ph1a_mid vss vss sg13_lv_nmos w=3.2u l=0.13u  ; 1.6 times XD1N for 80 fF
XD2P p1ab ph1a_mid vdd vdd sg13_lv_pmos w=9.6u l=0.13u  ; three times XD2N

* ph2 to p2, p2b (about 40 fF each)
XA3N ph2_inv ph2 vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as XA1N
XA3P ph2_inv ph2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; as XA1P
XT3N ph2_inv vdd ph2_pass vss sg13_lv_nmos w=1u l=0.13u  ; as XT1N
XT3P ph2_inv vss ph2_pass vdd sg13_lv_pmos w=1u l=0.13u  ; as XT1P
XB3N p2 ph2_pass vss vss sg13_lv_nmos w=2u l=0.13u  ; as XB1N
XB3P p2 ph2_pass vdd vdd sg13_lv_pmos w=6u l=0.13u  ; as XB1P
XC3N ph2_mid ph2_inv vss vss sg13_lv_nmos w=0.6u l=0.13u  ; as XC1N
XC3P ph2_mid ph2_inv vdd vdd sg13_lv_pmos w=2.4u l=0.13u  ; as XC1P
XD3N p2b ph2_mid vss vss sg13_lv_nmos w=2u l=0.13u  ; as XD1N
XD3P p2b ph2_mid vdd vdd sg13_lv_pmos w=6u l=0.13u  ; as XD1P

.ends clkbuf
