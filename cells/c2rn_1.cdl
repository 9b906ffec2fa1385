* Two-input C-element with active-low reset to Y = 0, output buffered
.SUBCKT c2rn_1 A B RESET_B VGND VNB VPB VPWR Y
* PULL-DOWN, CUT BY RESET
XNA1 x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB1 n1 B nr VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNY x Y n2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA2 n2 A nr VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB2 n2 B nr VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNR nr RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* PULL-UP, WITH RESET
XPA1 x A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPY x Y p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPR x RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* OUTPUT INVERTER
XNI Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPI Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS c2rn_1
