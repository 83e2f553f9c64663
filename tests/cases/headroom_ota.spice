* OTA fragments for the headroom measurement: a DFC unit in a subcircuit, merged devices with
* their drain and source swapped as an extraction writes them, a capacitor and comments
.subckt unit o2 n4 vref1 en enb sourcen sourcep vdd vss
XMN n4 o2 sourcen vss sg13_lv_nmos w=5.5u l=0.3u ng=2  ; two fingers
XMP n4 vref1 sourcep vdd sg13_lv_pmos w=5u
+ l=0.3u ng=2
XSN sourcen en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XSP sourcep enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends unit

.subckt ota outp outn o1p o1n vref1 en enb vdd vss
XU0 o2p n4p vref1 vdd vss srcnp srcpp vdd vss unit
XU1 o2n n4n vref1 en enb srcnn srcpn vdd vss unit
* stage 3
X7 vss o2p outn vss sg13_lv_nmos w=110u l=0.3u ng=40
X8 outp o2n vss vss sg13_lv_nmos w=110u l=0.3u ng=40
X9 vdd o1n outp vdd sg13_lv_pmos w=100u l=0.3u ng=40
X10 outn o1p vdd vdd sg13_lv_pmos w=100u l=0.3u ng=40
XC2 o2p n4p cap_cmim w=20u l=20u
X11 net_1 o2p n4p vss sg13_lv_nmos w=11u l=0.3u ng=4
X12 net_1 en srcnp vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends ota

.subckt sha outp outn vdd vss
XW o1p vss cparasitic c=10f
xota outp outn o1p o1n vref1 en enb vdd vss ota
.ends sha
