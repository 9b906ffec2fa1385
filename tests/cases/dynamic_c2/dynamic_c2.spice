* Dynamic C-element: the storage node x between two series pfets and two series nfets, no keeper
.subckt dynamic_c2 A B VGND VNB VPB VPWR Y
* PULL-UP
XPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB x B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* PULL-DOWN
XNA x A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STORAGE NODE
Cx x VGND 0.5f
* OUTPUT INVERTER
XNI Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends dynamic_c2
