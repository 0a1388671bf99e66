# ORFS design config for the obpcell test block, on the platform in flow/platform/obpcell.
# Not part of CI (which runs flow/block.tcl); `make block-orfs` runs it after `make block`:
#   make -C $FLOW_HOME DESIGN_CONFIG=<repo>/flow/orfs/config.mk WORK_HOME=<repo>/build/orfs
# Synthesis is skipped: the netlist is the one obpcell/block/netlist.py wrote, without the
# power-clocked (CCAL) chain (ORFS has no step that puts them on VPC/VPCB rails; flow/block.tcl does).
OBPCELL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME         = obpcell_block
export PLATFORM            = obpcell
export PLATFORM_DIR        = $(OBPCELL_ROOT)/flow/platform/obpcell
export SYNTH_NETLIST_FILES = $(OBPCELL_ROOT)/build/block/block/obpcell_block.cmos.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(OBPCELL_ROOT)/flow/orfs/constraint.sdc
export CORE_UTILIZATION    = 60
export PLACE_DENSITY       = 0.85
