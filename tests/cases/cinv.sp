* Clocked inverter, driving while CLK is high and CLK_N low
.subckt cinv A CLK CLK_N VGND VNB VPB VPWR Z
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Z CLK n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 Z CLK_N p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
