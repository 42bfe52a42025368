.subckt first VSS
C0 a VSS 1f
.ends
.subckt second VSS
C0 a VSS 1f
.ends
