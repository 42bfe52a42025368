.subckt continued VSS
C0 a VSS 1f
+ m=2
.ends
