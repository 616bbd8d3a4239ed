// evf16 functional models, written by evf verilog
// Delays from evf16__tt_025C_1v80.lib at each cell's nominal input slew and load

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module evf16__dfxtp_4 (
`ifdef USE_POWER_PINS
    CLK, D, VGND, VNB, VPB, VPWR, Q
`else
    CLK, D, Q
`endif
);
    input  CLK;
    input  D;
    output Q;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    reg IQ;

    always @(posedge CLK)
        IQ <= D;

    assign Q = IQ;

    specify
        (posedge CLK => (Q +: D)) = (0.488, 0.489);
        $setup(D, posedge CLK, 0.110);
        $hold(posedge CLK, D, -0.010);
        $width(posedge CLK, 0.334);
        $width(negedge CLK, 0.334);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__ebufn_8 (
`ifdef USE_POWER_PINS
    A, TE_B, VGND, VNB, VPB, VPWR, Z
`else
    A, TE_B, Z
`endif
);
    input  A;
    input  TE_B;
    output Z;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    bufif0 (Z, A, TE_B);

    specify
        (A => Z) = (0.276, 0.249);
        (TE_B => Z) = (0.238, 0.233, 0.109, 0.238, 0.032, 0.233);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__einvp_8 (
`ifdef USE_POWER_PINS
    A, TE, VGND, VNB, VPB, VPWR, Z
`else
    A, TE, Z
`endif
);
    input  A;
    input  TE;
    output Z;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    notif1 (Z, A, TE);

    specify
        (A => Z) = (0.230, 0.141);
        (TE => Z) = (0.289, 0.133, 0.020, 0.289, 0.191, 0.133);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`celldefine
module evf16__inv_4 (
`ifdef USE_POWER_PINS
    A, VGND, VNB, VPB, VPWR, Y
`else
    A, Y
`endif
);
    input  A;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    assign Y = ~A;

    specify
        (A => Y) = (0.227, 0.158);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__mux2i_4 (
`ifdef USE_POWER_PINS
    A0, A1, S, VGND, VNB, VPB, VPWR, Y
`else
    A0, A1, S, Y
`endif
);
    input  A0;
    input  A1;
    input  S;
    output Y;
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VNB;
    inout  VPB;
    inout  VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    assign Y = ~(S ? A1 : A0);

    specify
        (A0 => Y) = (0.402, 0.219);
        (A1 => Y) = (0.403, 0.219);
        (S => Y) = (0.436, 0.288);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__tap_2 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout  VGND;
    inout  VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine

`default_nettype wire
