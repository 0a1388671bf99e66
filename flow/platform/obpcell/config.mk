# OpenROAD-flow-scripts platform for obpcell: the kit's technology LEF with our own row cells.
# Use it from a design config.mk with
#   export PLATFORM     = obpcell
#   export PLATFORM_DIR = <repo>/flow/platform/obpcell
# and OBPCELL_ROOT = <repo> (defaults to three levels above this folder).
# The repository's own CI runs flow/block.tcl directly; it sources the same tcl files.

OBPCELL_ROOT ?= $(abspath $(PLATFORM_DIR)/../../..)
PDK          ?= sky130A

export PROCESS = 130

#-----------------------------------------------------
# Tech/Libs: the kit's technology LEF (read where it lies), our cells
#-----------------------------------------------------
export TECH_LEF  = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF    = $(OBPCELL_ROOT)/lib/obpcell.lef
export LIB_FILES = $(OBPCELL_ROOT)/lib/obpcell__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
# the power-clocked (CCAL) cells: LEF only, no Liberty; read by flow/block.tcl (pclock.tcl
# places them in their own rows and feeds VPC/VPCB), not by ORFS
export BLOCK_PC_LEF ?= $(OBPCELL_ROOT)/lib/obpcell_ccal.lef
# written by `make cells` (obpcell/check_cells.py stage 1)
export GDS_FILES = $(OBPCELL_ROOT)/build/cells/obpcell.gds $(ADDITIONAL_GDS)

# physical-only cells are never used for logic
export DONT_USE_CELLS += obpcell__tap_2 obpcell__fill_1 obpcell__fill_2 obpcell__decap_7

# ORFS places fill after detailed routing, so its fill cells may hold nothing on met1 but
# the rails: decap_7 has met1 straps and would short the routing above it (measured on gcd:
# 679 met1.2 errors at decap_7 fillers). flow/block.tcl fills before routing, with decap.
export FILL_CELLS ?= obpcell__fill_2 obpcell__fill_1
export BLOCK_FILL_CELLS ?= obpcell__decap_7 obpcell__fill_2 obpcell__fill_1

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT    = obpcell__tiehi_1 HI
export TIELO_CELL_AND_PORT    = obpcell__tielo_1 LO
export MIN_BUF_CELL_AND_PORTS = obpcell__buf_2 A X
export ABC_DRIVER_CELL        = obpcell__buf_2
export ABC_LOAD_IN_FF         = 5
# latches onto obpcell__dlxtp_1; flip-flops are mapped by dfflibmap from the Liberty's ff groups.
# No clock-gate cell: no CLKGATE_MAP_FILE; no adder map (fa_1/ha_1 are left to ABC).
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export ADDER_MAP_FILE ?=

#-----------------------------------------------------
# Floorplan
#-----------------------------------------------------
# SITE obpcell_site (0.46 x 4.08 um) is defined in lib/obpcell.lef
export PLACE_SITE    = obpcell_site
export IO_PLACER_H  ?= met3
export IO_PLACER_V  ?= met2
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS  ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME = obpcell__tap_2
export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

#-----------------------------------------------------
# Place
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60

#-----------------------------------------------------
# CTS: the clock tree of obpcell__clkbuf_4 only (balanced rise/fall)
#-----------------------------------------------------
export CTS_BUF_LIST ?= obpcell__clkbuf_4

#-----------------------------------------------------
# Route: li1 only inside cells
#-----------------------------------------------------
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL    ?= $(PLATFORM_DIR)/setRC.tcl

#-----------------------------------------------------
# Sign-off
#-----------------------------------------------------
# our own small KLayout tech (layer map for LEF/DEF); ORFS fills in the LEF files at run time
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/obpcell.lyt
export KLAYOUT_DRC_FILE  =
export KLAYOUT_LVS_FILE  =
export CDL_FILE          = $(OBPCELL_ROOT)/lib/obpcell.cdl
export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER     ?= met1
export REMOVE_CELLS_FOR_LEC = obpcell__tap_2*
