* Two-way mutex, cross-coupled NAND latch with a Seitz metastability filter
.SUBCKT mutex2_1 G1 G2 R1 R2 VGND VNB VPB VPWR
* NAND LATCH
XP1R o1 R1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1O o1 o2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1R o1 R1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1O n1 o2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2R o2 R2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2O o2 o1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2R o2 R2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2O n2 o1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* METASTABILITY FILTER
XPF1 G1 o1 o2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF1 G1 o1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF2 G2 o2 o1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF2 G2 o2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS mutex2_1
