* Latch, transparent while GATE is high: input and feedback clocked inverters, gate and output inverters
.subckt dlxtp D GATE VGND VNB VPB VPWR Q
XN0 GATE_N GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Q_B GATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Q Q_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Q_B GATE_N n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 GATE_N GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP2 Q_B GATE_N p1 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP3 Q Q_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP4 p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XP5 Q_B GATE p2 VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends
