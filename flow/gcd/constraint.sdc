# gcd constraints for both runs of `make gcd` (obpcell and the kit's sky130hd): ORFS's
# designs/sky130hd/gcd/constraint.sdc with the clock period taken from GCD_CLOCK_PERIOD
# (ns), so that both libraries are timed against the same clock (default 4 ns, the
# shortest of 3, 3.5, 4 and 5 ns on which both closed; ORFS's own 1.1 ns closes on neither).
current_design gcd

set clk_name core_clock
set clk_port_name clk
if {[info exists ::env(GCD_CLOCK_PERIOD)] && $::env(GCD_CLOCK_PERIOD) ne ""} {
  set clk_period $::env(GCD_CLOCK_PERIOD)
} else {
  set clk_period 4.0
}
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
