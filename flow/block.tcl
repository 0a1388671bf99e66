# obpcell test block: floorplan, taps, PDN, placement, fill, global and detailed route.
# Run by obpcell/block/flow.py, which passes everything through the environment:
#   OBP_PLATFORM_DIR  flow/platform/obpcell (its tcl files are sourced here)
#   OBP_TECH_LEF OBP_SC_LEF OBP_LIB   technology LEF, cell LEF, tt Liberty
#   OBP_PC_LEF                        (optional) LEF of the power-clocked cells, which have no Liberty
#   OBP_VERILOG OBP_TOP               the block netlist and its top module
#   OBP_OUT                           output folder (DEF, ODB, Verilog, DRT report)
#   OBP_UTIL OBP_PLACE_DENSITY OBP_THREADS OBP_DRT_END_ITER
#   and the platform's TAP_CELL_NAME BLOCK_FILL_CELLS PLACE_SITE MIN/MAX_ROUTING_LAYER ...
# Progress and results are printed as "OBP_<KIND> ..." lines that flow.py reads.

proc obp_env {name {default ""}} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  if {$default ne ""} { return $default }
  error "block.tcl: environment variable $name is not set"
}

set obp_t0 [clock milliseconds]
set obp_tstage $obp_t0
proc obp_stage {name} {
  set now [clock milliseconds]
  puts [format "OBP_STAGE %s %.3f" $name [expr {($now - $::obp_tstage) / 1000.0}]]
  flush stdout
  set ::obp_tstage $now
}

set platform [obp_env OBP_PLATFORM_DIR]
set out      [obp_env OBP_OUT]
file mkdir $out
# one thread until routing: global_placement's OpenMP loops on a block this small spun
# for 35-65 s with 8 threads on a loaded machine, against 0.01 s with one
set_thread_count 1

# ------------------------------------------------------------------ read
read_lef [obp_env OBP_TECH_LEF]
read_lef [obp_env OBP_SC_LEF]
# the power-clocked (CCAL) cells: LEF only. No Liberty: nothing below times the design (no
# timing-driven placement, no resizing, no CTS); link_design takes their masters from the LEF.
if {[info exists ::env(OBP_PC_LEF)] && $::env(OBP_PC_LEF) ne ""} { read_lef $::env(OBP_PC_LEF) }
read_liberty [obp_env OBP_LIB]
read_verilog [obp_env OBP_VERILOG]
link_design [obp_env OBP_TOP]
source $platform/setRC.tcl
obp_stage read

# ------------------------------------------------------------------ floorplan
# core origin at (4.14, 4.08): multiples of the 0.46 um x pitch and 0.34 um y pitch, so the
# tracks of make_tracks.tcl fall on the cells' pin grid in every row
initialize_floorplan -site [obp_env PLACE_SITE] -utilization [obp_env OBP_UTIL 65] -aspect_ratio 1.0 \
  -core_space {4.08 4.08 4.14 4.14}
source [obp_env MAKE_TRACKS $platform/make_tracks.tcl]
place_pins -hor_layers [obp_env IO_PLACER_H met3] -ver_layers [obp_env IO_PLACER_V met2]
obp_stage floorplan

source [obp_env TAPCELL_TCL $platform/tapcell.tcl]
obp_stage tapcell

# power-clocked cells FIRM in their own region of the bottom rows (pclock.tcl)
source $platform/pclock.tcl
obp_pc_place [obp_env BLOCK_FILL_CELLS]
obp_stage pclock_place

source [obp_env PDN_TCL $platform/pdn.tcl]
pdngen
# VPC/VPCB rails, straps and block pins, after pdngen (which draws VPWR/VGND only)
obp_pc_feed
obp_stage pdn

# ------------------------------------------------------------------ place
global_placement -density [obp_env OBP_PLACE_DENSITY 0.75]
obp_stage global_place
detailed_placement
obp_pc_check
obp_stage detailed_place
# fill and decap before routing (the router sees decap_7's met1); ORFS's FILL_CELLS come after
filler_placement [obp_env BLOCK_FILL_CELLS]
# the fill and decap cells came after pdn.tcl's global_connect: tie their rails too
global_connect
check_placement -verbose
obp_stage filler

# ------------------------------------------------------------------ route
source [obp_env FASTROUTE_TCL $platform/fastroute.tcl]
global_route -guide_file $out/route.guide -congestion_iterations 30
obp_stage global_route

set_thread_count [obp_env OBP_THREADS 8]
set drt_rpt $out/drt.rpt
file delete -force $drt_rpt
# routing layers: set_routing_layers in fastroute.tcl (met1-met5)
detailed_route -output_drc $drt_rpt -verbose 1 -droute_end_iter [obp_env OBP_DRT_END_ITER 64]
obp_stage detailed_route

foreach n {VPWR VGND} { check_power_grid -net $n }
if {[llength $::obp_pc_rows]} { foreach n {VPC VPCB} { check_power_grid -net $n } }
obp_pc_dump $out/special_shapes.txt

# ------------------------------------------------------------------ results
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die  [$block getDieArea]
puts [format "OBP_CORE %.3f %.3f %.3f %.3f" [expr {[$core xMin] / double($dbu)}] [expr {[$core yMin] / double($dbu)}] \
  [expr {[$core xMax] / double($dbu)}] [expr {[$core yMax] / double($dbu)}]]
puts [format "OBP_DIE %.3f %.3f %.3f %.3f" [expr {[$die xMin] / double($dbu)}] [expr {[$die yMin] / double($dbu)}] \
  [expr {[$die xMax] / double($dbu)}] [expr {[$die yMax] / double($dbu)}]]
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if {![info exists count($m)]} { set count($m) 0 }
  incr count($m)
}
foreach m [lsort [array names count]] { puts "OBP_CELL $m $count($m)" }
puts "OBP_ROWS [llength [$block getRows]]"
report_design_area

write_def $out/[obp_env OBP_TOP].def
write_db  $out/[obp_env OBP_TOP].odb
# with power pins and every instance (taps, fill), for LVS against the layout
write_verilog -include_pwr_gnd $out/[obp_env OBP_TOP].routed.v
obp_stage write
puts [format "OBP_TOTAL %.3f" [expr {([clock milliseconds] - $obp_t0) / 1000.0}]]
puts OBP_FLOW_DONE
