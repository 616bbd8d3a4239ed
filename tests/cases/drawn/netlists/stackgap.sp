* Series stacks of two N devices of different widths and three P devices, drive 1
.subckt stackgap A B C VGND VNB VPB VPWR Y
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 p2 C p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 Y B p2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
