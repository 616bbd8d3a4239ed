* Three-input NOR
.subckt nor3 A B C VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Y C p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
