// 8-bit adder-comparator: sum and carry of a + b, and the unsigned comparisons a < b, a == b.
// Synthesis test case (obpcell/synth): plain combinational Verilog.
module addcmp8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    output wire [7:0] sum,
    output wire       cout,
    output wire       lt,
    output wire       eq
);
    assign {cout, sum} = a + b;
    assign lt = a < b;
    assign eq = a == b;
endmodule
