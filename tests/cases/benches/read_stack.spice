* a read stack with its bitline diffusions, in the form of an extracted netlist
.subckt read_stack x RWL RWL_N VGND VNB VPB VPWR RBL
X0 inner_0 RWL RBL VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0441 pd=0.63 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 VGND x inner_0 VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X2 RBL RWL_N inner_1 VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0441 ps=0.63 w=0.42 l=0.15
X3 inner_1 x VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0441 pd=0.63 as=0.0693 ps=0.75 w=0.42 l=0.15
C0 RBL RWL 6.866e-17
C1 RBL VGND 2.443e-17
C2 x RBL 8.289e-17
C3 x VGND 5.2385e-16
.ends read_stack
