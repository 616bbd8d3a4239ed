// Three-state buffer: ebufn_8 behind an inverter on its enable
module \$_TBUF_ (input A, input E, output Y);
    wire enable_b;
    \$_NOT_ invert (.A(E), .Y(enable_b));
    evf16__ebufn_8 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_b), .Z(Y));
endmodule
