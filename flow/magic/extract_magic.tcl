# Magic extraction of one plankstack cell into three SPICE netlists.
# Run from the cell's run folder (build/ext/<cell>/) as
#   MAG=<path/to/cell.mag> TOP=<cell> magic -dnull -noconsole -rcfile <sky130A.magicrc> extract_magic.tcl
# Writes, into the current folder:
#   <cell>.lvs.spice   devices only (for netgen)
#   <cell>.c.spice     devices + every coupling/substrate capacitance (cthresh 0), no R
#   <cell>.rc.spice    devices + R (extresist) + C, RAW: Magic double-counts coupling C
#                      here (toolchain.md sec. 2, magic issue #550); plankstack.extract
#                      corrects it into <cell>.pex.spice.
set top $env(TOP)
load $env(MAG)
select top cell
# Keep .ext/.res files in the run folder, never next to the source or in the kit.
extract path [pwd]
# One extraction feeds all three netlists. With `extract do resistance` Magic
# computes the node-to-substrate capacitance differently from a plain extraction
# (measured on pl_inv_4: VGND 420.4 aF against 404.3 aF, Y 90.7 against 83.3 aF,
# couplings identical), so a .c netlist from a separate plain run would not be
# comparable with the R+C one. In 8.3.629 extresist runs inside extract once
# resistance is requested.
extract do resistance
extract all
ext2spice lvs
ext2spice -o $top.lvs.spice
# ext2spice lvs turns hierarchy on and thresholds off; reset before the sim netlists.
ext2spice default
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o $top.c.spice
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $top.rc.spice
puts "EXTRACT_DONE $top"
quit -noprompt
