// A small design Yosys maps with the written library (the specification, section 6.3), chosen so
// that abc's mapping needs the written cells beyond the inverter, two-input gate and buffer of
// section 5:
//   m  a 4-bit 2:1 multiplexer bank with inverted outputs, mux2i_4's function
//      (Y = !(S ? A1 : A0); its pin S is not unate, so the library has two timing groups for it);
//   n  a 4-bit three-input NOR, nor3_2's function;
//   k  a 4-bit two-input NAND, nand2_1's: map_check requires a two-input cell in every mapping;
//   o  (a0 | b0) & !(c1 & c2), a2bb2oi_1's function (A1_N, A2_N are its inverted inputs).
// With the tests' seven-cell library (tests/cases/synthetic_seven.lib: inv_1, nand2_1, clkbuf_8,
// nor3_2, a2bb2oi_1, mux2i_4, fa_1, made-up tables, the layouts' areas) abc maps each bit of m onto a mux2i_4, each bit of n onto a nor3_2, each bit of k onto a nand2_1 and
// o onto an a2bb2oi_1. fa_1 is not used: it has two outputs, and Yosys's abc leaves cells with
// more than one output out of the cells it maps onto (it warns "Detected 1 multi-output cells");
// even a one-bit full adder maps onto inv_1 and nand2_1.
module mux_nor_aoi (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire       s,
    output wire [3:0] m,
    output wire [3:0] n,
    output wire [3:0] k,
    output wire       o
);
    assign m = ~(s ? b : a);
    assign n = ~(a | b | c);
    assign k = ~(a & c);
    assign o = (a[0] | b[0]) & ~(c[1] & c[2]);
endmodule
