// The timed path of the path gate (pohit/checks/path.py): inv_1 -> nand2_1 -> clkbuf_8.
// nand2_1's other input B is tied to 1, its non-controlling value.
module chain (a, y);
    input a;
    output y;
    wire n1;
    wire n2;
    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
    sky130_fd_sc_hd__clkbuf_8 u3 (.A(n2), .X(y));
endmodule
