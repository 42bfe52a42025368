* a transistor and no capacitor
.subckt no_capacitors a b VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
