# The test block: its flip-flops and latches are clocked from port clk (through the
# block's own clkbuf_4 tree); the chains of logic run from the input ports to the outputs.
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk [all_inputs -no_clocks]
set_output_delay 1 -clock clk [all_outputs]
