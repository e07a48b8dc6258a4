* erbank__rfbit2r_1: register-file bit with two read ports, written from D while WWL is high, read onto RBL0 = D while RWL0 is high and RBL1 = D while RWL1 is high
.SUBCKT erbank__rfbit2r_1 D WWL WWL_N RWL0 RWL0_N RWL1 RWL1_N VGND VNB VPB VPWR RBL0 RBL1
*.PININFO D:I WWL:I WWL_N:I RWL0:I RWL0_N:I RWL1:I RWL1_N:I VGND:I VNB:I VPB:I VPWR:I RBL0:O RBL1:O

* input clocked inverter, x = !D while WWL is high; D sits next to x
XN1 ni WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 x D ni VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 pi WWL_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 x D pi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* feedback clocked inverter, closes the loop while WWL is low
XN3 x y nf VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 nf WWL_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 x y pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 pf WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* loop inverter
XN5 y x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* read port 0, RBL0 = !x while RWL0 is high; the enable devices sit next to RBL0,
* and each stack is two fingers that share their RBL0 drain
XN6 r0n0 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 RBL0 RWL0 r0n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 r0n1 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 RBL0 RWL0 r0n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 r0p0 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 RBL0 RWL0_N r0p0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 r0p1 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP9 RBL0 RWL0_N r0p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* read port 1, as port 0
XN10 r1n0 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN11 RBL1 RWL1 r1n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN12 r1n1 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN13 RBL1 RWL1 r1n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP10 r1p0 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP11 RBL1 RWL1_N r1p0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 r1p1 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP13 RBL1 RWL1_N r1p1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__rfbit2r_1
