// evf16 functional models, written by evf verilog
// Delays from evf16__tt_025C_1v80.lib at each cell's nominal input slew and load

`timescale 1ns / 1ps
`default_nettype none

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
        (A => Y) = (0.228, 0.159);
    endspecify
endmodule
`endcelldefine

`celldefine
module evf16__tap_2 (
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

`default_nettype wire
