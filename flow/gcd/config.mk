# OpenROAD-flow-scripts' gcd design on the obpcell platform (`make gcd`).
# The RTL is read where ORFS keeps it ($FLOW_HOME/designs/src/gcd), never copied; the
# settings are those of ORFS's own designs/sky130hd/gcd/config.mk, so that the kit run
# (that file, unchanged, with SDC_FILE below on the make line) and this one differ
# only in the platform. The clock comes from the specification (constraint.sdc, [sdc.gcd]).
OBPCELL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = gcd
export PLATFORM        = obpcell
export PLATFORM_DIR    = $(OBPCELL_ROOT)/flow/platform/obpcell

export VERILOG_FILES = $(FLOW_HOME)/designs/src/gcd/gcd.v
export SDC_FILE      = $(OBPCELL_ROOT)/flow/gcd/constraint.sdc

# as in designs/sky130hd/gcd/config.mk
export ADDER_MAP_FILE :=
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK ?= 0
export REMOVE_CELLS_FOR_EQY = obpcell__tap_2*
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
