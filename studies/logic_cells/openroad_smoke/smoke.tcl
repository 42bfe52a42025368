# Run from the project's root after make lvt:
#   openroad -exit -threads 1 studies/logic_cells/openroad_smoke/smoke.tcl
# OpenROAD places this small netlist of every lvt cell in rows with lvt_tap and routes it on the sky130hd
# tracks. Placement here is OpenROAD's own, since yanlay.rows does not exist yet; the run only shows that
# the router reaches every pin and routes with no violation.
set out build/studies/openroad_smoke
file mkdir $out

# design
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
foreach lef [lsort [glob build/lvt/lef/*.lef]] { read_lef $lef }
read_verilog studies/logic_cells/openroad_smoke/smoke.v
link_design smoke

# rows, taps and pins
initialize_floorplan -site unithd -die_area {0 0 60 30} -core_area {5 5 55 25}
source $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
tapcell -distance 13 -tapcell_master lvt_tap
place_pins -hor_layers met3 -ver_layers met2

# placement and routing
global_placement -density 0.5 -skip_initial_place
detailed_placement
check_placement
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc $out/drc.rpt
write_def $out/smoke.def
set violations [detailed_route_num_drvs]
puts "smoke: $violations routing violations"
if {$violations > 0} { exit 1 }
