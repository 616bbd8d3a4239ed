* Four-input NAND, a stack of four
.subckt nand4 A B C D VGND VNB VPB VPWR Y
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
