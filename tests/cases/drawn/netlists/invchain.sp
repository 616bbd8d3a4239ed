* Three inverters in a chain whose middle pfet folds in two, drive 1
.subckt invchain A VGND VNB VPB VPWR Y
XN0 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 A_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XN1 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X A_B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
XN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
.ends
