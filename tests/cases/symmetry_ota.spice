* a hand-written extraction of known couplings
.subckt ota inp inn outp outn o1p o1n eq itail1 vss
X1 o1n inp tail vss sg13_lv_nmos w=1u l=1u
C1 o1p vss 10f
C2 o1n vss 8f
C3 o1p eq 1.5f
C4 eq o1n 0.5e-15
C5 outn o1p 3f
C6 outp o1n 2f
C7 o1p o1n 1f
C8 o2p vss 20f
C9 vss o2n 20f
C10 o1p vss 2f
C11 itail1 inn 4f
C12 o1p o1p 9f
C13 n4p vss 6f
C14 n4n vss 6f
C15 inp vss 0.7f
.ends ota
.subckt other a vss
C1 a vss 1p
.ends other
