* Clocked inverter with both clock phases as inputs, drive 1
.subckt clkinv CLK CLK_B D VGND VNB VPB VPWR Z
XN0 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Z CLK n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP1 Z CLK_B p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
