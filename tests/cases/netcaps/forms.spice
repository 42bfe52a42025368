* one capacitor on each net in each of the number forms
.subckt forms FEMTO ATTO PICO EXPONENT UPPER VSS
C0 FEMTO VSS 4.07146f
C1 ATTO VSS 250a
C2 PICO VSS 0.0015p
Cw3 EXPONENT VSS 1.18807e-15
C4 UPPER VSS 2.5F
.ends
