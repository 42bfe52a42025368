* lvt_inverter_1 as signoff extract wrote it from yanlay.logic's layout, a test input of tests/test_lvt_benches.py
.subckt lvt_inverter_1 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=1
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2982 pd=2.26 as=0.2982 ps=2.26 w=0.42 l=0.15
Cw0 A VGND 4.675e-17
Cw1 A VNB 2.2407e-16
Cw2 A VPB 1.673e-16
Cw3 A VPWR 8.946e-17
Cw4 A Y 6.119e-17
Cw5 VGND VNB 3.3972e-16
Cw6 VGND VPB 2.688e-17
Cw7 VGND VPWR 5.264e-17
Cw8 VGND Y 6.064e-17
Cw9 VNB VPB 5.1617e-16
Cw10 VNB VPWR 2.7277e-16
Cw11 VNB Y 1.2592e-16
Cw12 VPB VPWR 9.511e-17
Cw13 VPB Y 3.93e-17
Cw14 VPWR Y 4.265e-17
.ends lvt_inverter_1
