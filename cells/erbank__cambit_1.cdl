* erbank__cambit_1: CAM bit, written from D while WWL is high; MATCH is high while KEY equals the stored bit, or while KEY and KEY_N are both low
.SUBCKT erbank__cambit_1 D WWL WWL_N KEY KEY_N VGND VNB VPB VPWR MATCH
*.PININFO D:I WWL:I WWL_N:I KEY:I KEY_N:I VGND:I VNB:I VPB:I VPWR:I MATCH:O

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

* match, MATCH = !(y & KEY_N | x & KEY), so MATCH = y = D with KEY high and MATCH = x with KEY_N high;
* the pull-up is (x | KEY) in series with (y | KEY_N), so both parallel pairs share pm
XN6 m1 y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN7 MATCH KEY_N m1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 MATCH x m2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 m2 KEY VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP6 pm x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 pm KEY VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 MATCH y pm VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP9 MATCH KEY_N pm VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__cambit_1
