# carecomp block place and route: plain OpenROAD Tcl, run by carecomp.block.pnr as
#   openroad -no_init -exit pnr.tcl      (in the run folder BUILD/block/pnr)
# Every input comes from the environment (CC_*), written by carecomp/block/pnr.py from the rule
# table and the block's files. Results are printed as "CCRESULT key value" lines; the Python side
# requires each of them (a missing one is a failure).
proc env {name} { return $::env($name) }
proc result {key value} { puts "CCRESULT $key $value" }

set_thread_count [env CC_THREADS]
read_lef [env CC_TLEF]
read_lef [env CC_LEF]
read_liberty [env CC_LIB]
read_verilog [env CC_VERILOG]
link_design [env CC_TOP]
read_sdc [env CC_SDC]

# Floorplan on our site: the core is a whole number of sites and rows (pnr.py computes it).
initialize_floorplan -site [env CC_SITE] -die_area [env CC_DIE] -core_area [env CC_CORE]
result rows [llength [[ord::get_db_block] getRows]]

# Routing tracks from the rule table: CC_TRACKS = {layer x_offset x_pitch y_offset y_pitch} ...
foreach t [env CC_TRACKS] {
  lassign $t layer xo xp yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

place_pins -hor_layers [env CC_PIN_HLAYER] -ver_layers [env CC_PIN_VLAYER]

# Well taps by tapcell (the library's tap cell; no endcaps in this library).
tapcell -distance [env CC_TAP_DISTANCE] -tapcell_master [env CC_TAP]

# Power: VPWR/VPB -> VPWR, VGND/VNB -> VGND; met1 follow-pins at the rail width and vertical
# straps connected down to met1, so all rows are one VPWR and one VGND net; the straps are pins.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins [env CC_STRAP_LAYER]
add_pdn_stripe -grid core -layer [env CC_RAIL_LAYER] -width [env CC_RAIL_W] -followpins
add_pdn_stripe -grid core -layer [env CC_STRAP_LAYER] -width [env CC_STRAP_W] \
  -pitch [env CC_STRAP_PITCH] -offset [env CC_STRAP_OFFSET]
add_pdn_connect -grid core -layers [list [env CC_RAIL_LAYER] [env CC_STRAP_LAYER]]
pdngen

# Placement.
global_placement -density [env CC_DENSITY] -skip_io
detailed_placement
filler_placement [env CC_FILL]
global_connect      ;# the fillers' supply pins too
check_placement -verbose
result placement_ok 1

# Routing.
set_routing_layers -signal [env CC_SIGNAL_LAYERS]
global_route -guide_file route.guide
detailed_route -output_drc drt.rpt -verbose 1
result drvs [detailed_route_num_drvs]

# Instances by master (taps and fills included).
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {m n} $counts { result master "$m $n" }

write_def [env CC_TOP].def
write_verilog -include_pwr_gnd [env CC_TOP].pwr.v
write_verilog [env CC_TOP].routed.v
write_db [env CC_TOP].odb
result done 1
