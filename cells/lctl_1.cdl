* Semi-decoupled four-phase latch controller with active-low reset to the empty state
.SUBCKT lctl_1 AIN AOUT LT RESET_B RIN ROUT VGND VNB VPB VPWR
* INPUT C-ELEMENT, xa STORES NOT AIN, SET THROUGH LT AND CLEARED THROUGH xb
XNA1 xa RIN na1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA2 na1 LT nra VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA3 xa a na2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA4 na2 RIN nra VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA5 na2 LT nra VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNA6 nra RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPA1 xa RIN pa1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA2 pa1 xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA3 xa a pa2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA4 pa2 RIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA5 pa2 xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA6 xa RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNIA a xa VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPIA a xa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* OUTPUT C-ELEMENT, xb STORES NOT ROUT
XNB1 xb a nb1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB2 nb1 aoutb nrb VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB3 xb b nb2 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB4 nb2 a nrb VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB5 nb2 aoutb nrb VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XNB6 nrb RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPB1 xb a pb1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 pb1 aoutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB3 xb b pb2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB4 pb2 a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB5 pb2 aoutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB6 xb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNIB b xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPIB b xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* AOUT INVERTER
XNO aoutb AOUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPO aoutb AOUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* LATCH ENABLE, NOR OF a AND b
XNL1 LT a VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNL2 LT b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPL1 pl a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPL2 LT b pl VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* AIN, RISES ONLY ONCE LT IS LOW
XNN1 AIN xa VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNN2 AIN LT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPN1 pn xa VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPN2 AIN LT pn VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* ROUT, RISES ONLY ONCE LT IS LOW
XNR1 ROUT xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNR2 ROUT LT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPR1 pr xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XPR2 ROUT LT pr VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS lctl_1
