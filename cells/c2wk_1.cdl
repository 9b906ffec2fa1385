* Static C-element held by a weak feedback inverter with stacked devices, output buffered
.SUBCKT c2wk_1 A B VGND VNB VPB VPWR Y
* PULL-DOWN, two series pairs of 0.42 um fingers
XNA1 x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 x A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* PULL-UP, two series pairs of 0.55 um fingers
XPA1 x A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA2 x A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* KEEPER, four 0.42 um devices in series on each side
* XKN1 and XKP1 are joined to x by the keeper's one contact.
XKN1 x Y kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN2 kn1 Y kn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN3 kn2 Y kn3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKN4 kn3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 x Y kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP2 kp1 Y kp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP3 kp2 Y kp3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XKP4 kp3 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* OUTPUT INVERTER, in the keeper's strips
XNI Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS c2wk_1
