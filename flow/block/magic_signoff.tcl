# Magic sign-off of the merged block GDS: DRC in the full style (the only one
# with the latch-up and well-tap rules) and extraction of the LVS netlist.
# Run with the kit's magicrc in the run folder; inputs via env
# (BLOCK_GDS, BLOCK_TOP, BLOCK_EXTRACT_NO_C). plankstack.block parses the DRC_* lines.
gds read $env(BLOCK_GDS)
load $env(BLOCK_TOP)
select top cell
drc style drc(full)
drc check
drc catchup
# um per internal unit, to report boxes in um
puts "DRC_SCALE: [cif scale out]"
set n 0
foreach {msg boxes} [drc listall why] {
    incr n [llength $boxes]
    foreach box $boxes { puts "DRC_BOX: $box : $msg" }
}
puts "DRC_TOTAL: $n"
extract path [pwd]
# BLOCK_EXTRACT_NO_C=1: devices and connectivity only, no parasitic C (LVS reads none)
if {[info exists env(BLOCK_EXTRACT_NO_C)] && $env(BLOCK_EXTRACT_NO_C)} {
    extract no capacitance
    extract no coupling
}
extract all
ext2spice lvs
ext2spice -o $env(BLOCK_TOP).lvs.spice
quit -noprompt
