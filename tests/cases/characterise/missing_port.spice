* c2_1 without its nwell port
.subckt c2_1 A B VGND VNB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
