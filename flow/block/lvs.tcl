# netgen LVS of the extracted block against its Verilog netlist, with the
# hand-written cell CDLs as the leaf definitions.
# Run: netgen -batch source lvs.tcl   (inputs from plankstack.block via env)
set layout [readnet spice $::env(BLOCK_LAYOUT_SPICE)]
set schematic [readnet spice [lindex $::env(BLOCK_CDLS) 0]]
foreach cdl [lrange $::env(BLOCK_CDLS) 1 end] { readnet spice $cdl $schematic }
readnet verilog $::env(BLOCK_NETLIST) $schematic
lvs "$layout $::env(BLOCK_TOP)" "$schematic $::env(BLOCK_TOP)" \
    $::env(BLOCK_NETGEN_SETUP) $::env(BLOCK_LVS_OUT) -json
