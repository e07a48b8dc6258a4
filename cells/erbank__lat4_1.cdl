* erbank__lat4_1: four positive-level latches sharing one gate buffer, Qk follows Dk while GATE is high
.SUBCKT erbank__lat4_1 D0 D1 D2 D3 GATE VGND VNB VPB VPWR Q0 Q1 Q2 Q3
*.PININFO D0:I D1:I D2:I D3:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q0:O Q1:O Q2:O Q3:O

* gate buffer, drawn once
XN1 gn GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 gp gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 gp gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* bit 0, as the storage of erbank__lat1_1
XN03 ni0 gp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN04 x0 D0 ni0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP03 pi0 gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP04 x0 D0 pi0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN05 x0 y0 nf0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN06 nf0 gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP05 x0 y0 pf0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP06 pf0 gp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN07 y0 x0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP07 y0 x0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN08 Q0 x0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP08 Q0 x0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* bit 1, as the storage of erbank__lat1_1
XN13 ni1 gp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN14 x1 D1 ni1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP13 pi1 gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP14 x1 D1 pi1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN15 x1 y1 nf1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN16 nf1 gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP15 x1 y1 pf1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP16 pf1 gp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN17 y1 x1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP17 y1 x1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN18 Q1 x1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP18 Q1 x1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* bit 2, as the storage of erbank__lat1_1
XN23 ni2 gp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN24 x2 D2 ni2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP23 pi2 gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP24 x2 D2 pi2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN25 x2 y2 nf2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN26 nf2 gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP25 x2 y2 pf2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP26 pf2 gp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN27 y2 x2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP27 y2 x2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN28 Q2 x2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP28 Q2 x2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* bit 3, as the storage of erbank__lat1_1
XN33 ni3 gp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN34 x3 D3 ni3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP33 pi3 gn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP34 x3 D3 pi3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN35 x3 y3 nf3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN36 nf3 gn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP35 x3 y3 pf3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP36 pf3 gp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN37 y3 x3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP37 y3 x3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN38 Q3 x3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP38 Q3 x3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__lat4_1
