* Van Berkel two-input C-element, output buffered at double strength
.SUBCKT c2_2 A B VGND VNB VPB VPWR Y
* PULL-DOWN BRIDGE
XNA1 x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 x B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNY n1 Y n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PULL-UP BRIDGE
XPA1 x A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB2 x B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPY p1 Y p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* OUTPUT INVERTER, TWO FINGERS SHARING Y
XNI1 Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI2 Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI1 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPI2 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS c2_2
