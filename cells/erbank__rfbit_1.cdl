* erbank__rfbit_1: register-file bit, written from D while WWL is high, read onto the shared bitline RBL = D while RWL is high
.SUBCKT erbank__rfbit_1 D WWL WWL_N RWL RWL_N VGND VNB VPB VPWR RBL
*.PININFO D:I WWL:I WWL_N:I RWL:I RWL_N:I VGND:I VNB:I VPB:I VPWR:I RBL:O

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

* tri-state read inverter, RBL = !x while RWL is high; the enable devices sit next to RBL,
* and each stack is two fingers that share their RBL drain
XN6 rn0 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 RBL RWL rn0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 rn1 x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 RBL RWL rn1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 rp0 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 RBL RWL_N rp0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 rp1 x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP9 RBL RWL_N rp1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__rfbit_1
