.subckt wrong_fields VSS
C0 a VSS 1f
C1 b VSS 1f m=2
.ends
