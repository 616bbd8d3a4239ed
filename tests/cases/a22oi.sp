* AND-OR-invert, Y = !((A1 & A2) | (B1 & B2))
.subckt a22oi A1 A2 B1 B2 VGND VNB VPB VPWR Y
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Y B2 p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
