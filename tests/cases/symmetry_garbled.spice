* an extraction with a capacitor that lost its value
.subckt ota o1p o1n vss
C1 o1p vss 10f
C2 o1n vss
.ends ota
