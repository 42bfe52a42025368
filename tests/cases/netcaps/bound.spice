* over sits just past 3 fF and at sits on it, from two capacitors each
.subckt bound VSS
C0 over VSS 2f
C1 over VSS 1.01f
C2 at VSS 1.8f
Cw3 at VSS 1.2e-15
C4 low VSS 2f
C5 high VSS 3.5f
.ends
