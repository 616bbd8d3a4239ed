* Two-input NAND with wide pull-ups folded in two, so the series pull-down has room to spare
.subckt gapjoin A B VGND VNB VPB VPWR Y
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
