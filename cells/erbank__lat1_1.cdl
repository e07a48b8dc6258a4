* erbank__lat1_1: positive-level latch, Q follows D while GATE is high
.SUBCKT erbank__lat1_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* gate buffer
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* input clocked inverter, x = !D while GATE is high; D sits next to x
XN3 ni gp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 x D ni VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 pi gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 x D pi VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* feedback clocked inverter, closes the loop while GATE is low
XN5 x y nf VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 nf gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 x y pf VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 pf gp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* loop inverter
XN7 y x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP7 y x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverter
XN8 Q x VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP8 Q x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__lat1_1
