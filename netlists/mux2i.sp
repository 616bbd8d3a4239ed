* mux2i family, drive 1: inverting two-input multiplexer with its own select inverter
.subckt mux2i A0 A1 S VGND VNB VPB VPWR Y
XN0 n0 S_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p0 S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Y A0 p0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 p1 S_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 Y A1 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN4 S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 S_B S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
