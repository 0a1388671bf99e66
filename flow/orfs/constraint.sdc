# The test block through ORFS (`make block-orfs`): its flip-flops and latches are clocked from the
# clock port (through the block's own clkbuf_4 tree); the chains of logic run from the input ports
# to the outputs. The values are the specification's [sdc.block_orfs] (spec/obpcell.toml), passed
# as OBP_SDC_* environment variables by the Makefile (python -m obpcell.spec sdc-env block_orfs).
foreach obp_var {OBP_SDC_CLOCK_PORT OBP_SDC_PERIOD_NS OBP_SDC_IO_FRACTION} {
  if {![info exists ::env($obp_var)] || $::env($obp_var) eq ""} {
    error "constraint.sdc: $obp_var is not set (the flow passes spec/obpcell.toml \[sdc.block_orfs\])"
  }
}
set clk_period $::env(OBP_SDC_PERIOD_NS)
set clk_io [expr {$clk_period * $::env(OBP_SDC_IO_FRACTION)}]
create_clock -name clk -period $clk_period [get_ports $::env(OBP_SDC_CLOCK_PORT)]
set_input_delay $clk_io -clock clk [all_inputs -no_clocks]
set_output_delay $clk_io -clock clk [all_outputs]
