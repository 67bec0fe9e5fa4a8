// A timed path of the path gate (pohit/checks/path.py), path mux2i_s_pos:
// inv_1 -> mux2i_4 pin S -> clkbuf_8. mux2i_4's A0 is tied to 1 and A1 to 0, so Y = S:
// the arc S -> Y, not unate in the cell, is positive unate here.
module chain_mux2i_s_pos (a, y);
    input a;
    output y;
    wire n1;
    wire n2;
    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__mux2i_4 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
    sky130_fd_sc_hd__clkbuf_8 u3 (.A(n2), .X(y));
endmodule
