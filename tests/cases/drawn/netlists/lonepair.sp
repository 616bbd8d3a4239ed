* Two inverters of equal W whose lone gates stand side by side on both contact rows, drive 1
.subckt lonepair A VGND VNB VPB VPWR X
XN0 A_B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 A_B A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 X A_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X A_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
