* Exclusive OR, complementary: a nor2 feeding an aoi21, X = !((A & B) | !(A | B))
.subckt xor2 A B VGND VNB VPB VPWR X
XN0 nor_out A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 nor_out B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 X nor_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 nor_out B p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 X nor_out p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
