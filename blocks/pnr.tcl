# paths from the environment, as make blocks sets them
set platform $::env(FLOW_HOME)/platforms/sky130hd
set block $::env(BLOCK)
set results $::env(RESULTS)
set_thread_count 2

# libraries
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $::env(ERBANK_LEF) {
  read_lef $lef
}

# hd cells have no 0.5 V Liberty yet, and the kit's 1.8 V Liberty must not meet Erbank's,
# so nothing below may need timing
foreach lib $::env(ERBANK_LIB) {
  read_liberty $lib
}
read_verilog $::env(NETLIST)
link_design $block

# floorplan, at least 100 um wide so that the met4 and met5 straps fit
initialize_floorplan -die_area {0 0 100.28 59.84} -core_area {5.52 5.44 94.76 54.40} -site unithd
source $platform/make_tracks.tcl

# taps and power grid
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source $platform/tapcell.tcl
source $platform/pdn.tcl
pdngen

# placement
global_placement -skip_io -density 0.5
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement -verbose

# routing
set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5
global_route -congestion_iterations 50
detailed_route -droute_end_iter 64 -or_seed 1 -output_drc $results/route_drc.rpt -verbose 1
if { ![design_is_routed] } {
  error "the block has unrouted nets"
}
set violations [detailed_route_num_drvs]
if { $violations > 0 } {
  error "detailed routing left $violations violations"
}

# fill and decap
filler_placement {sky130_fd_sc_hd__decap_* sky130_fd_sc_hd__fill_*}

# fill arrives after the power grid joined the rails, so its pins are joined again here;
# left alone, every decap's rails and bodies stay open in the DEF and fail LVS
global_connect
check_placement -verbose

write_db $results/$block.odb
write_def $results/$block.def
