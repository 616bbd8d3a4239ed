* Three-state inverter with its own enable inverter, drive 1
.subckt einv A TE VGND VNB VPB VPWR Z
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Z TE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Z TE_B p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
