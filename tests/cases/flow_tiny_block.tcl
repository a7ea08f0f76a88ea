# Test input: flow_tiny.v placed by hand, routed and extracted in openroad (run in the test's folder), as the
# stock flow leaves a block for flow/sta.tcl: 6_final.odb and 6_final.spef.
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $plat/lef/sg13g2_tech.lef
read_lef $plat/lef/sg13g2_stdcell.lef
read_liberty $::env(ISELDA_SLOW_LIB)
read_verilog $::env(ISELDA_TINY_V)
link_design tiny
initialize_floorplan -die_area {0 0 30.24 30.24} -core_area {3.84 3.78 26.4 26.46} -site CoreSite
source $::env(ISELDA_ROOT)/flow/tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
set block [ord::get_db_block]
set x 5.76
foreach name {r1 u1 r2} {
  set inst [$block findInst $name]
  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu 7.56]
  $inst setPlacementStatus PLACED
  set x [expr {$x + 7.68}]
}
detailed_placement
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -verbose 0
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $plat/rcx_patterns.rules
write_db 6_final.odb
write_spef 6_final.spef
