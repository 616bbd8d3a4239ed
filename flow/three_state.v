// Three-state cells as the final check reads them
//
// Yosys counts every output as a driver and knows no three-state output, so
// the shared bus would read as doubly driven. Declared inout, the cells'
// outputs still drive the bus but are not counted against each other.

module evf16__ebufn_8 (input A, input TE_B, inout Z);
endmodule

module evf16__einvp_8 (input A, input TE, inout Z);
endmodule
