// Stand-in for block B (issue 11), written by hand for tests/test_block_b_sim.py and for
// developing obpcell/flows/ccal/block_sim.py before the block's own generator exists:
// 8 launch scan flops (CLK rising, D from d[i]), 16 CCAL gates in two levels, 8 capture scan
// flops clocked through an inverter (CLK falling); scan chain si -> launch 0..7 -> capture 0..7 -> so.
module block_b (clk, se, si, d, so);
  input clk; input se; input si; input [7:0] d; output so;
  wire clk_n, lq0, lq1, lq2, lq3, lq4, lq5, lq6, lq7, g1_0, g1_1, g1_2, g1_3, g1_4, g1_5, g1_6, g1_7, g2_0, g2_1, g2_2, g2_3, g2_4, g2_5, g2_6, g2_7, cq0, cq1, cq2, cq3, cq4, cq5, cq6;
  obpcell__sdfxtp_1 launch0 (.CLK(clk), .D(d[0]), .SE(se), .SI(si), .Q(lq0));
  obpcell__sdfxtp_1 launch1 (.CLK(clk), .D(d[1]), .SE(se), .SI(lq0), .Q(lq1));
  obpcell__sdfxtp_1 launch2 (.CLK(clk), .D(d[2]), .SE(se), .SI(lq1), .Q(lq2));
  obpcell__sdfxtp_1 launch3 (.CLK(clk), .D(d[3]), .SE(se), .SI(lq2), .Q(lq3));
  obpcell__sdfxtp_1 launch4 (.CLK(clk), .D(d[4]), .SE(se), .SI(lq3), .Q(lq4));
  obpcell__sdfxtp_1 launch5 (.CLK(clk), .D(d[5]), .SE(se), .SI(lq4), .Q(lq5));
  obpcell__sdfxtp_1 launch6 (.CLK(clk), .D(d[6]), .SE(se), .SI(lq5), .Q(lq6));
  obpcell__sdfxtp_1 launch7 (.CLK(clk), .D(d[7]), .SE(se), .SI(lq6), .Q(lq7));
  obpcell__ccal_xor2_1 g1_0_i (.A(lq0), .B(lq1), .Y(g1_0));
  obpcell__ccal_nand2_1 g1_1_i (.A(lq1), .B(lq2), .Y(g1_1));
  obpcell__ccal_xor2_1 g1_2_i (.A(lq2), .B(lq3), .Y(g1_2));
  obpcell__ccal_nand2_1 g1_3_i (.A(lq3), .B(lq4), .Y(g1_3));
  obpcell__ccal_xor2_1 g1_4_i (.A(lq4), .B(lq5), .Y(g1_4));
  obpcell__ccal_nand2_1 g1_5_i (.A(lq5), .B(lq6), .Y(g1_5));
  obpcell__ccal_xor2_1 g1_6_i (.A(lq6), .B(lq7), .Y(g1_6));
  obpcell__ccal_nand2_1 g1_7_i (.A(lq7), .B(lq0), .Y(g1_7));
  obpcell__ccal_nand2_1 g2_0_i (.A(g1_0), .B(g1_3), .Y(g2_0));
  obpcell__ccal_xor2_1 g2_1_i (.A(g1_1), .B(g1_4), .Y(g2_1));
  obpcell__ccal_nand2_1 g2_2_i (.A(g1_2), .B(g1_5), .Y(g2_2));
  obpcell__ccal_xor2_1 g2_3_i (.A(g1_3), .B(g1_6), .Y(g2_3));
  obpcell__ccal_nand2_1 g2_4_i (.A(g1_4), .B(g1_7), .Y(g2_4));
  obpcell__ccal_xor2_1 g2_5_i (.A(g1_5), .B(g1_0), .Y(g2_5));
  obpcell__ccal_nand2_1 g2_6_i (.A(g1_6), .B(g1_1), .Y(g2_6));
  obpcell__ccal_xor2_1 g2_7_i (.A(g1_7), .B(g1_2), .Y(g2_7));
  obpcell__inv_1 clk_inv (.A(clk), .Y(clk_n));
  obpcell__sdfxtp_1 capture0 (.CLK(clk_n), .D(g2_0), .SE(se), .SI(lq7), .Q(cq0));
  obpcell__sdfxtp_1 capture1 (.CLK(clk_n), .D(g2_1), .SE(se), .SI(cq0), .Q(cq1));
  obpcell__sdfxtp_1 capture2 (.CLK(clk_n), .D(g2_2), .SE(se), .SI(cq1), .Q(cq2));
  obpcell__sdfxtp_1 capture3 (.CLK(clk_n), .D(g2_3), .SE(se), .SI(cq2), .Q(cq3));
  obpcell__sdfxtp_1 capture4 (.CLK(clk_n), .D(g2_4), .SE(se), .SI(cq3), .Q(cq4));
  obpcell__sdfxtp_1 capture5 (.CLK(clk_n), .D(g2_5), .SE(se), .SI(cq4), .Q(cq5));
  obpcell__sdfxtp_1 capture6 (.CLK(clk_n), .D(g2_6), .SE(se), .SI(cq5), .Q(cq6));
  obpcell__sdfxtp_1 capture7 (.CLK(clk_n), .D(g2_7), .SE(se), .SI(cq6), .Q(so));
endmodule
