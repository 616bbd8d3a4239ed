* Inverting two-input multiplexer with the data gates next to the supplies, drive 1
.subckt mux2i A0 A1 S VGND VNB VPB VPWR Y
XN0 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Y S_B n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y S n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 Y S p0 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Y S_B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 S_B S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
