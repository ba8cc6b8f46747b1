# The PDN of ORFS's sky130hd platform (platforms/sky130hd/pdn.tcl), unchanged but for
# the supply nets' names: VPWR and VGND, the macro's power pins (../shared/spec/macro.md),
# where the platform says VDD and VSS; the powered netlist and the GDS labels then carry
# the spec's names, as the gate-level bench and LVS expect.
####################################
# global connections
####################################
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VSSE$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
####################################
# voltage domains
####################################
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
####################################
# standard cell grid
####################################
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
####################################
# macro grids
####################################
####################################
# grid for: CORE_macro_grid_1
####################################
define_pdn_grid -name {CORE_macro_grid_1} -voltage_domains {CORE} -macro \
  -orient {R0 R180 MX MY} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_1} -layers {met4 met5}
####################################
# grid for: CORE_macro_grid_2
####################################
define_pdn_grid -name {CORE_macro_grid_2} -voltage_domains {CORE} -macro \
  -orient {R90 R270 MXR90 MYR90} -halo {2.0 2.0 2.0 2.0} -default -grid_over_boundary
add_pdn_connect -grid {CORE_macro_grid_2} -layers {met4 met5}
