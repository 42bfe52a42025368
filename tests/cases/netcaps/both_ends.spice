* dip sits first on one line and second on the others; tail is written in both cases
.subckt both_ends INP VSS
X0 dip INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2
C0 dip VSS 1f
C1 TAIL dip 0.5f
Cw2 din dip 2.5e-16
C3 tail VSS 2f
.ends
