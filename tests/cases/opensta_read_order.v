// A design for tests/test_opensta_read_order.py: a cell of Pohit's library (the inverter
// sky130_fd_sc_hd__inv_1) between two flip-flops that only the kit's Liberty defines.
module top (clk, d, q);
  input clk, d;
  output q;
  wire n1, n2;
  sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(n1));
  sky130_fd_sc_hd__inv_1 u1 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(n2), .Q(q));
endmodule
