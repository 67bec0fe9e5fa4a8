// A timed path of the path gate (pohit/checks/path.py), path fa_cout:
// inv_1 -> fa_1 pin A -> COUT -> clkbuf_8. fa_1's B is tied to 0 and CIN to 1, so COUT = A
// (positive unate); its other output SUM is left unconnected.
module chain_fa_cout (a, y);
    input a;
    output y;
    wire n1;
    wire n2;
    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__fa_1 u2 (.A(n1), .B(1'b0), .CIN(1'b1), .COUT(n2), .SUM());
    sky130_fd_sc_hd__clkbuf_8 u3 (.A(n2), .X(y));
endmodule
