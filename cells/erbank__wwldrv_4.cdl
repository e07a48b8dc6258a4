* erbank__wwldrv_4: write word-line driver, WWL = SEL & WE and WWL_N = !(SEL & WE); WWL_N comes from an inner inverter of nd, not from WWL
.SUBCKT erbank__wwldrv_4 SEL WE VGND VNB VPB VPWR WWL WWL_N
*.PININFO SEL:I WE:I VGND:I VNB:I VPB:I VPWR:I WWL:O WWL_N:O

* nand, nd = !(SEL & WE); SEL sits next to nd
XN1 nd SEL ni VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 ni WE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 nd SEL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 nd WE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* WWL output stage, four fingers
XN3 WWL nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 WWL nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 WWL nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 WWL nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 WWL nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 WWL nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 WWL nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 WWL nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* inner inverter, ndb = !nd, two fingers
XN7 ndb nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 ndb nd VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP7 ndb nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 ndb nd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* WWL_N output stage, four fingers
XN9 WWL_N ndb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 WWL_N ndb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN11 WWL_N ndb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN12 WWL_N ndb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP9 WWL_N ndb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 WWL_N ndb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP11 WWL_N ndb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 WWL_N ndb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS erbank__wwldrv_4
