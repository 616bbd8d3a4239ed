* Half adder, COUT = A & B and SUM = !(COUT | !(A | B))
.subckt ha A B VGND VNB VPB VPWR COUT SUM
XN0 cout_b A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 COUT cout_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 or_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 or_b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 SUM COUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 SUM or_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 cout_b A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 cout_b B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 COUT cout_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 or_b B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 p2 COUT VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP6 SUM or_b p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
