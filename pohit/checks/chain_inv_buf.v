// A timed path of the path gate (pohit/checks/path.py), path inv_buf: inv_1 -> clkbuf_8, no
// side inputs and so no constants for OpenSTA to propagate. inv_1 inverts and clkbuf_8 does not,
// so the path inverts: a rising a gives a falling y.
module chain_inv_buf (a, y);
    input a;
    output y;
    wire n1;
    sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__clkbuf_8 u2 (.A(n1), .X(y));
endmodule
