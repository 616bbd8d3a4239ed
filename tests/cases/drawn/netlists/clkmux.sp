* Two clocked inverters on one output with opposite select phases, drive 1
.subckt clkmux A0 A1 S S_B VGND VNB VPB VPWR Y
XN0 n1 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y S_B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Y S p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 n2 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y S n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 p2 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 Y S_B p2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
