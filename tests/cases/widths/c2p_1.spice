* c2p_1, written by hand in the form of Magic's extraction
.subckt c2p_1 A B VGND VNB VPB VPWR Y
X0 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15
X1 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X2 p1 B x VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.1 as=0.063 ps=0.72 w=0.42 l=0.15
X3 VPWR Y p1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.14 ps=1.1 w=0.42 l=0.15
X4 n1 A x VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X5 VGND B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.2 as=0.075 ps=0.8 w=0.5 l=0.15
X6 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.14 ps=1.1 w=0.42 l=0.15
X7 VGND x Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 1e-16
Cw1 A VPB 2e-16
Cw2 VNB VPB 1e-15
Cw3 VNB Y 2.5e-16
Cw4 Y x 8e-17
Cw5 p1 x 5e-17
.ends c2p_1
