* c2rn_1, written by hand in the form of Magic's extraction
.subckt c2rn_1 A B RESET_B VGND VNB VPB VPWR Y
X0 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X1 VPWR B p2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X2 x Y p2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X3 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X4 x A p1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X5 x RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.063 ps=0.72 w=0.42 l=0.15
X6 nr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X7 n1 B nr VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X8 x A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X9 n2 A nr VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X10 nr B n2 VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X11 x Y n2 VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1134 ps=1.38 w=0.42 l=0.15
X12 Y x VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X13 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15
Cw0 A B 3.2e-16
Cw1 B RESET_B 1.3e-16
Cw2 RESET_B VNB 1.4e-16
Cw3 VNB VPB 1.2e-15
Cw4 VNB Y 2.8e-16
Cw5 VPWR x 4.9e-16
Cw6 Y x 7.9e-17
Cw7 n2 nr 8.6e-17
.ends c2rn_1
