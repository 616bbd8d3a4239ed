* Exclusive NOR, transmission gates: Y is B while A is high and B_B while A is low
.subckt xnor2 A B VGND VNB VPB VPWR Y
XN0 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 B_B B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y A_B B_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 A_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 B_B B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Y A_B B VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Y A B_B VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
