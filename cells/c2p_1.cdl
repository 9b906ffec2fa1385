* Asymmetric C-element with plus-only input B, output buffered
.SUBCKT c2p_1 A B VGND VNB VPB VPWR Y
* PULL-DOWN
XNA x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNY n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
* PULL-UP
XPA x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPB x B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPY p1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* OUTPUT INVERTER
XNI Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS c2p_1
