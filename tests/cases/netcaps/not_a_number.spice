.subckt not_a_number VSS
C0 a VSS 1f
C1 b VSS one
.ends
