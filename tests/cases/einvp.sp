* Three-state inverter with its own enable inverter, driving while TE is high
.subckt einvp A TE VGND VNB VPB VPWR Z
XN0 n1 TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 Z A p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
