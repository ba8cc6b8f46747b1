# Magic DRC, style drc(full), of each top cell in plk_tops (set by the plan plankstack.drc
# writes, with plk_cell_dirs: folders holding the children, relative to cwd).
# drc(fast), Magic's default, has no tap or latch-up rules (nwell.4, LU.*); drc(full) has.
# The count is the sum over `drc listall why`, which checks each top in context; `drc count`
# only prints, and `drc listall count total` counts the children's stand-alone errors
# (toolchain.md sec. 1).
# Output, one line each, tab-separated, lengths in um:
#   PLK_DRC_WHY   top  count  message
#   PLK_DRC_BOX   top  message  llx lly urx ury
#   PLK_DRC_TOTAL top  count

foreach d $plk_cell_dirs { addpath $d }
drc style drc(full)
# drc listall gives boxes in internal units: um per unit from a known box
proc plk_um_per_unit {} {
    box 0um 0um 1um 1um
    set v [box values]
    return [expr {1.0 / [lindex $v 2]}]
}

foreach top $plk_tops {
    load $top
    set upu [plk_um_per_unit]
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {msg boxes} [drc listall why] {
        incr n [llength $boxes]
        puts "PLK_DRC_WHY\t$top\t[llength $boxes]\t$msg"
        foreach b $boxes {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * $upu}]] }
            puts "PLK_DRC_BOX\t$top\t$msg\t[join $um { }]"
        }
    }
    puts "PLK_DRC_TOTAL\t$top\t$n"
}
