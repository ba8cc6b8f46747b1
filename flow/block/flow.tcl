# Place and route of a small block on the plankstack platform (our cell LEFs
# on the kit's technology LEF). Thin on purpose: every number comes from
# plankstack.block through the environment, which reads the rule table.
# Run: openroad -exit -no_init -threads 2 flow.tcl
proc env_list {name} { return [split [string trim $::env($name)] " "] }

read_lef $::env(BLOCK_TECH_LEF)
foreach lef [env_list BLOCK_CELL_LEFS] { read_lef $lef }
foreach lib [env_list BLOCK_LIBS] { read_liberty $lib }
read_verilog $::env(BLOCK_NETLIST)
link_design $::env(BLOCK_TOP)

# Rails: the cells' VPWR/VGND pins, and their wells tied as the tap cells tie them.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}

initialize_floorplan -site $::env(BLOCK_SITE) \
    -die_area $::env(BLOCK_DIE_AREA) -core_area $::env(BLOCK_CORE_AREA)
source $::env(BLOCK_MAKE_TRACKS)

tapcell -distance $::env(BLOCK_TAP_DISTANCE) -tapcell_master $::env(BLOCK_TAP_CELL)
global_connect

# Power: met1 rails following the cell rows, as wide as the cells' own rails.
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name rails -voltage_domains CORE -pins met1
add_pdn_stripe -grid rails -layer met1 -width $::env(BLOCK_RAIL_WIDTH) -followpins
pdngen

set_routing_layers -signal $::env(BLOCK_ROUTE_BOTTOM)-$::env(BLOCK_ROUTE_TOP)
place_pins -hor_layers $::env(BLOCK_PIN_HOR) -ver_layers $::env(BLOCK_PIN_VER) \
    -min_distance $::env(BLOCK_PIN_MIN_DISTANCE)
global_placement
detailed_placement
check_placement -verbose
global_route
detailed_route -output_drc $::env(BLOCK_OUT)/route_drc.rpt -or_seed $::env(BLOCK_SEED) -verbose 0
puts "BLOCK_DRT_VIOLATIONS: [detailed_route_num_drvs]"

filler_placement [env_list BLOCK_FILL_CELLS]
check_placement -verbose

write_def $::env(BLOCK_OUT)/$::env(BLOCK_TOP).def
write_db $::env(BLOCK_OUT)/$::env(BLOCK_TOP).odb
write_verilog -include_pwr_gnd $::env(BLOCK_OUT)/$::env(BLOCK_TOP).routed.v
