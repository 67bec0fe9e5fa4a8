// A 2-bit adder with carry in and carry out: the small design Yosys maps with each written
// library (the specification, section 6.3).
module adder2 (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       ci,
    output wire [1:0] s,
    output wire       co
);
    assign {co, s} = a + b + ci;
endmodule
