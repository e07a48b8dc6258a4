* erbank__rdsel4_1: read select for four words, RWLk = EN while A1 A0 = k, and RWLk_N = !RWLk
.SUBCKT erbank__rdsel4_1 A0 A1 EN VGND VNB VPB VPWR RWL0 RWL1 RWL2 RWL3 RWL0_N RWL1_N RWL2_N RWL3_N
*.PININFO A0:I A1:I EN:I VGND:I VNB:I VPB:I VPWR:I RWL0:O RWL1:O RWL2:O RWL3:O RWL0_N:O RWL1_N:O RWL2_N:O RWL3_N:O

* address inverters
XN1 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* n0 = !(EN & a1b) and n1 = !(EN & A1), with EN next to VGND
XN3 x0 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 n0 a1b x0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 n0 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 n0 a1b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN5 x1 EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 n1 A1 x1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 n1 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* word lines, RWLk = !(n | a), with the address device next to RWLk in the pull-up
XN7 RWL0 n0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 RWL0 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP7 y0 n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 RWL0 A0 y0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN9 RWL1 n0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 RWL1 a0b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP9 y1 n0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 RWL1 a0b y1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN11 RWL2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN12 RWL2 A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP11 y2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 RWL2 A0 y2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN13 RWL3 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN14 RWL3 a0b VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP13 y3 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP14 RWL3 a0b y3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* complements, each an inverter of two fingers
XN15 RWL0_N RWL0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN16 RWL0_N RWL0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP15 RWL0_N RWL0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP16 RWL0_N RWL0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN17 RWL1_N RWL1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN18 RWL1_N RWL1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP17 RWL1_N RWL1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP18 RWL1_N RWL1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN19 RWL2_N RWL2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN20 RWL2_N RWL2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP19 RWL2_N RWL2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP20 RWL2_N RWL2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN21 RWL3_N RWL3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN22 RWL3_N RWL3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP21 RWL3_N RWL3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP22 RWL3_N RWL3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__rdsel4_1
