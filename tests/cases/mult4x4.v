// 4x4 unsigned multiplier: p = a * b.
// Synthesis test case (obpcell/synth): plain combinational Verilog.
module mult4x4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [7:0] p
);
    assign p = a * b;
endmodule
