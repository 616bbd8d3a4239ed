* ebuf family, drive 1: three-state buffer with an active-low enable
.subckt ebuf A TE_B VGND VNB VPB VPWR Z
XN0 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Z A_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Z A_B p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 TE TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 TE TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN3 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 A_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
