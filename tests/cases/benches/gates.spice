* stand-ins for the word-line drivers and the read select until the drawn cells are extracted, one 0.42 um finger a device
.subckt erbank__wwldrv_2 SEL WE VGND VNB VPB VPWR WWL WWL_N
* nand2
XN1 select WE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 select_n SEL select VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 select_n SEL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 select_n WE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* WWL, two fingers
XN3 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* WWL_N from WWL, two fingers
XN5 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends erbank__wwldrv_2

.subckt erbank__wwldrv_4 SEL WE VGND VNB VPB VPWR WWL WWL_N
* nand2
XN1 select WE VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 select_n SEL select VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 select_n SEL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 select_n WE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* WWL, four fingers
XN3 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 WWL select_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 WWL select_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* WWL_N from WWL, four fingers
XN7 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN9 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 WWL_N WWL VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP7 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP9 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 WWL_N WWL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends erbank__wwldrv_4

* RWLk = NOR2(A1 literal, NAND2(EN, A0 literal)), RWLk_N = !RWLk
.subckt erbank__rdsel4_1 A0 A1 EN VGND VNB VPB VPWR RWL0 RWL1 RWL2 RWL3 RWL0_N RWL1_N RWL2_N RWL3_N
* address inverters
XN1 a0_n A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 a0_n A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 a1_n A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 a1_n A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* even words, nand2 of EN and !A0
XN3 even EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 even_n a0_n even VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 even_n EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 even_n a0_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* odd words, nand2 of EN and A0
XN5 odd EN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 odd_n A0 odd VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP5 odd_n EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 odd_n A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* RWL0 = nor2(A1, even_n)
XN7 RWL0 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN8 RWL0 even_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP7 word0 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP8 RWL0 even_n word0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* RWL1 = nor2(A1, odd_n)
XN9 RWL1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN10 RWL1 odd_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP9 word1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 RWL1 odd_n word1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* RWL2 = nor2(!A1, even_n)
XN11 RWL2 a1_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN12 RWL2 even_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP11 word2 a1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 RWL2 even_n word2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* RWL3 = nor2(!A1, odd_n)
XN13 RWL3 a1_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN14 RWL3 odd_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP13 word3 a1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP14 RWL3 odd_n word3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* complements
XN15 RWL0_N RWL0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP15 RWL0_N RWL0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN16 RWL1_N RWL1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP16 RWL1_N RWL1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN17 RWL2_N RWL2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP17 RWL2_N RWL2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN18 RWL3_N RWL3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP18 RWL3_N RWL3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends erbank__rdsel4_1
