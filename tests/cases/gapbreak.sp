* Two nMOS pass gates beside a two-high pMOS stack and a wide pMOS pass gate folded in two
.subckt gapbreak A B I0 I1 I2 S S_B VNB VPB VPWR Y Z0 Z1 Z2
XN0 Z0 S I0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 Z1 S I1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 Y B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Z2 S_B I2 VPB sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
.ends
