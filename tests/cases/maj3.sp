* Majority of three, a mirror carry gate and an output inverter
.subckt maj3 A B C VGND VNB VPB VPWR X
XN0 X_B A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X_B C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 X_B A p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 X_B C p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
