* c2_1, written by hand in the form of Magic's extraction
.subckt c2_1 A B VGND VNB VPB VPWR Y
X0 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X1 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X2 x A p1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X3 x B p2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X4 p2 Y p1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.063 ps=0.72 w=0.42 l=0.15
X5 x A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X6 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X7 x B n2 VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X8 n2 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X9 n2 Y n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.063 ps=0.72 w=0.42 l=0.15
X10 Y x VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X11 VPWR x Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15
Cw0 A B 3.1e-16
Cw1 A VNB 2.2e-16
Cw2 B VNB 1.5e-16
Cw3 VGND VNB 7.5e-16
Cw4 VNB VPB 1.1e-15
Cw5 VNB Y 2.6e-16
Cw6 VPB Y 2.3e-16
Cw7 VNB x 3.1e-16
Cw8 VPB x 1.4e-16
Cw9 Y x 7.9e-17
Cw10 n1 x 7.2e-17
Cw11 p1 x 7.6e-17
.ends c2_1
