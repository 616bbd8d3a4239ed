* AND-OR, X = (A1 & A2) | B1, an aoi21 and an output inverter
.subckt a21o A1 A2 B1 VGND VNB VPB VPWR X
XN0 X_B A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X_B B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 X_B B1 p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
