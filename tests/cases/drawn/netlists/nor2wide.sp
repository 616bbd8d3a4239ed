* Two-input NOR whose pfets fold in two and whose nfets take one finger each
.subckt nor2wide A B VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
