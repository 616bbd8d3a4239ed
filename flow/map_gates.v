// Generic gates to evf16 cells

module \$_NOT_ (input A, output Y);
    evf16__inv_4 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

// mux2i_4 inverts, so inv_4 restores the polarity
module \$_MUX_ (input A, input B, input S, output Y);
    wire y_b;
    evf16__mux2i_4 select (.A0(A), .A1(B), .S(S), .Y(y_b));
    evf16__inv_4 restore (.A(y_b), .Y(Y));
endmodule
