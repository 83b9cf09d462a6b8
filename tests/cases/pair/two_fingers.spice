* two_fingers : hand-made pair wiring with one finger a side
.subckt two_fingers INP INN OUTP OUTN TAIL B
X1 TAIL__a INP OUTP__a B sg13_hv_nmos w=4u l=1u
X2 OUTN__b INN TAIL__b B sg13_hv_nmos w=4u l=1u
X3 OUTP__a B OUTP__a B sg13_hv_nmos w=4u l=1u
R1 TAIL TAIL__a 10
R2 TAIL TAIL__b 20
R3 OUTP OUTP__a 20
R4 OUTN OUTN__b 10
C1 B TAIL__a 1f
.ends two_fingers
