// Shared 8-bit bus with four three-state sources

module bus8 (
    input  wire [7:0] d0,
    input  wire [7:0] d1,
    input  wire [7:0] d2,
    input  wire [7:0] d3,
    input  wire       en0,
    input  wire       en1,
    input  wire       en2,
    input  wire       en3,
    input  wire       sel,
    output wire [7:0] bus,
    output wire [7:0] rdata
);

    // Sources 0 and 1, mapped to ebufn_8 by flow/map_tbuf.v
    assign bus = en0 ? d0 : 8'bz;
    assign bus = en1 ? d1 : 8'bz;

    // Sources 2 and 3 drive inverted data through einvp_8, so the bus carries true data
    genvar bit;
    generate
        for (bit = 0; bit < 8; bit = bit + 1) begin : drive
            evf16__einvp_8 source2 (.A(~d2[bit]), .TE(en2), .Z(bus[bit]));
            evf16__einvp_8 source3 (.A(~d3[bit]), .TE(en3), .Z(bus[bit]));
        end
    endgenerate

    // Read path: the bus, or source 0's local data
    assign rdata = sel ? d0 : bus;

endmodule
