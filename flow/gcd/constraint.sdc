# gcd constraints for both runs of `make gcd` (obpcell and the kit's sky130hd): the shape of ORFS's
# designs/sky130hd/gcd/constraint.sdc. The values are the specification's [sdc.gcd]
# (spec/obpcell.toml), passed by the flow as OBP_SDC_* environment variables (obpcell.spec.sdc_env),
# so that both libraries are timed against the same clock and this file holds no copy of them.
foreach obp_var {OBP_SDC_CLOCK_PORT OBP_SDC_PERIOD_NS OBP_SDC_IO_FRACTION} {
  if {![info exists ::env($obp_var)] || $::env($obp_var) eq ""} {
    error "constraint.sdc: $obp_var is not set (the flow passes spec/obpcell.toml \[sdc.gcd\])"
  }
}
current_design gcd

set clk_name core_clock
set clk_port_name $::env(OBP_SDC_CLOCK_PORT)
set clk_period $::env(OBP_SDC_PERIOD_NS)
set clk_io_pct $::env(OBP_SDC_IO_FRACTION)

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
