* Two-input OR, a nor2 and an output inverter
.subckt or2 A B VGND VNB VPB VPWR X
XN0 X_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X_B B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X X_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 X_B B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 X X_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
