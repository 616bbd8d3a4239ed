* Three-high stacks with a split enable column in the middle, drive 1
.subckt stack3 A B TE TE_B VGND VNB VPB VPWR Z
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 n2 TE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Z B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 p2 TE_B p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 Z B p2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
