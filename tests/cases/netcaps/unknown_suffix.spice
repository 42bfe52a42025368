.subckt unknown_suffix VSS
C0 a VSS 1f
C1 b VSS 1.5x
.ends
