# The routed netlists of the hd build from its final ODB (plankstack.hdbuild):
# with power pins on every instance, physical cells included (the LVS reference and
# the gate-level netlist), and without (OpenSTA). Inputs via env.
# Run: openroad -exit -no_init -threads N netlists.tcl
read_db $::env(HD_ODB)
write_verilog -include_pwr_gnd $::env(HD_PWR_V)
write_verilog $::env(HD_NOPWR_V)
# Cell area as OpenROAD reports it (report_design_area, which rounds to 1 um2; the same
# figure unrounded from rsz::design_area, in m2); plankstack.hdbuild says which cells it
# counts by comparing with the LEF sizes of the placed cells.
report_design_area
puts "HD_DESIGN_AREA_UM2: [format %.4f [expr {[rsz::design_area] * 1e12}]]"
# Die and core boxes (um): HD_BOX: die|core x0 y0 x1 y1
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set block [ord::get_db_block]
foreach {what rect} [list die [$block getDieArea] core [$block getCoreArea]] {
    puts "HD_BOX: $what [expr {double([$rect xMin]) / $dbu}] [expr {double([$rect yMin]) / $dbu}]\
          [expr {double([$rect xMax]) / $dbu}] [expr {double([$rect yMax]) / $dbu}]"
}
