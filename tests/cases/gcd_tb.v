// Test bench for ORFS's gcd (designs/src/gcd/gcd.v, read where ORFS keeps it): the RTL
// (`gcd`) and a gate-level netlist of it (its top module renamed `gcd_gl`) run side by
// side on the same requests. Checked on every falling clock edge after reset: req_rdy and
// resp_val of the two agree, and whenever resp_val is high resp_msg agrees and equals the
// gcd the bench computes itself (Euclid by subtraction, as the unit does). Operand pairs:
// fixed corner cases, then seeded random ones. Prints one "GCD_TB PASS|FAIL ..." line.
//   iverilog -g2012 -o sim gcd.v <cell models> gcd_gl.v gcd_tb.v && vvp -n sim
// Without a gate-level netlist: -DGCD_TB_RTL_ONLY (the RTL against the bench's own gcd).
`timescale 1ns / 1ps

module gcd_tb;
  localparam integer N_FIXED = 10;
  localparam integer N_RANDOM = 14;
  localparam integer MAX_CYCLES = 2000;   // per request; the longest fixed pair takes ~50

  reg clk = 1'b0;
  reg reset = 1'b1;
  reg [31:0] req_msg = 32'd0;
  reg req_val = 1'b0;
  reg resp_rdy = 1'b0;
  wire req_rdy, resp_val, req_rdy_gl, resp_val_gl;
  wire [15:0] resp_msg, resp_msg_gl;

  gcd u_rtl (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),
             .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val));
`ifdef GCD_TB_RTL_ONLY
  assign req_rdy_gl = req_rdy;
  assign resp_val_gl = resp_val;
  assign resp_msg_gl = resp_msg;
`else
  gcd_gl u_gl (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy_gl), .req_val(req_val), .reset(reset),
               .resp_msg(resp_msg_gl), .resp_rdy(resp_rdy), .resp_val(resp_val_gl));
`endif

  always #5 clk = ~clk;

  integer errors = 0;
  integer checked = 0;
  integer done = 0;
  integer seed = 32'h0b9ce11;

  function automatic [15:0] gcd_of(input [15:0] a_in, input [15:0] b_in);
    reg [15:0] a, b, t;
    begin
      a = a_in;
      b = b_in;
      while (b != 0) begin
        if (a < b) begin t = a; a = b; b = t; end
        else a = a - b;
      end
      gcd_of = a;
    end
  endfunction

  // every falling edge after reset: the handshake outputs of the two designs agree
  always @(negedge clk) if (!reset) begin
    if (req_rdy !== req_rdy_gl || resp_val !== resp_val_gl || req_rdy === 1'bx || resp_val === 1'bx) begin
      errors = errors + 1;
      if (errors <= 10)
        $display("MISMATCH t=%0t req_rdy %b/%b resp_val %b/%b", $time, req_rdy, req_rdy_gl, resp_val, resp_val_gl);
    end
  end

  task automatic run_pair(input [15:0] a, input [15:0] b);
    integer n;
    reg [15:0] want;
    begin
      want = gcd_of(a, b);
      // offer the request until the unit takes it
      @(negedge clk);
      req_msg = {a, b};
      req_val = 1'b1;
      n = 0;
      @(posedge clk);
      while (!(req_rdy === 1'b1) && n < MAX_CYCLES) begin n = n + 1; @(posedge clk); end
      @(negedge clk);
      req_val = 1'b0;
      req_msg = 32'hxxxxxxxx;
      resp_rdy = 1'b1;
      // wait for the answer
      n = 0;
      while (!(resp_val === 1'b1) && n < MAX_CYCLES) begin n = n + 1; @(negedge clk); end
      if (resp_val !== 1'b1) begin
        errors = errors + 1;
        $display("TIMEOUT gcd(%0d, %0d)", a, b);
      end else if (resp_msg !== want || resp_msg_gl !== want) begin
        errors = errors + 1;
        $display("WRONG gcd(%0d, %0d): want %0d, rtl %0d, gate-level %0d", a, b, want, resp_msg, resp_msg_gl);
      end
      checked = checked + 1;
      @(posedge clk);
      @(negedge clk);
      resp_rdy = 1'b0;
    end
  endtask

  reg [15:0] fa [0:N_FIXED-1];
  reg [15:0] fb [0:N_FIXED-1];
  integer i;
  initial begin
    fa[0] = 27;    fb[0] = 15;     // 3
    fa[1] = 15;    fb[1] = 27;     // swap first
    fa[2] = 0;     fb[2] = 5;
    fa[3] = 5;     fb[3] = 0;
    fa[4] = 0;     fb[4] = 0;
    fa[5] = 1071;  fb[5] = 462;    // 21
    fa[6] = 65535; fb[6] = 65535;
    fa[7] = 48;    fb[7] = 18;     // 6
    fa[8] = 17;    fb[8] = 13;     // coprime
    fa[9] = 40000; fb[9] = 1000;   // 40 subtractions
    repeat (3) @(posedge clk);
    @(negedge clk) reset = 1'b0;
    for (i = 0; i < N_FIXED; i = i + 1) run_pair(fa[i], fb[i]);
    // random pairs with a common factor so that the answers are not all 1; the quotients
    // stay small so that the subtraction loop ends within MAX_CYCLES
    for (i = 0; i < N_RANDOM; i = i + 1) begin : rnd
      reg [15:0] k, x, y;
      k = 1 + ({$random(seed)} % 200);
      x = 1 + ({$random(seed)} % 300);
      y = 1 + ({$random(seed)} % 300);
      run_pair(k * x, k * y);
    end
    if (errors == 0) $display("GCD_TB PASS %0d pairs", checked);
    else $display("GCD_TB FAIL %0d errors over %0d pairs", errors, checked);
    $finish;
  end
endmodule
