* Inverter with a wide pull-up folded in two, so the pull-down ends its row early
.subckt rowend A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
