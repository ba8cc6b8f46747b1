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
# Magic writes the coupling `cap` lines of a .ext in the order of a hash table keyed
# by memory addresses, which changes from run to run, and extresist adds up each
# net's coupling C in the order it reads them, in single-precision floats: the last
# digit of an R-network node's C could follow the order. Sort them (their order means
# nothing) and run extresist again on the sorted file. Plain `extresist` (not
# `extresist all`) picks the nets the run inside `extract all` picked (`all` also
# takes the unlabelled nets of a row of cells), with that run's options, which stay
# set; it may number the R-network nodes differently, and ext2spice still writes the
# capacitors in hash order: plankstack.extract puts each netlist in canonical form.
proc sort_cap_lines {path} {
    set f [open $path r]
    set lines [split [read -nonewline $f] "\n"]
    close $f
    set out {}
    set caps {}
    foreach line [concat $lines [list {}]] {
        if {[string match "cap *" $line]} {
            lappend caps $line
            continue
        }
        if {[llength $caps]} {
            lappend out {*}[lsort $caps]
            set caps {}
        }
        lappend out $line
    }
    set f [open $path w]
    puts -nonewline $f [join [lrange $out 0 end-1] "\n"]
    puts $f ""
    close $f
}
foreach ext [lsort [glob -nocomplain *.ext]] {
    if {![string match *.res.ext $ext]} { sort_cap_lines $ext }
}
extresist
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
