# Build the abutment test structures as Magic top cells, save them and write their GDS.
# Sourced after plan.tcl (plankstack.gds) has set:
#   plk_structures  {name {{cell x y orient} ...} {{net x y} ...}} per structure;
#                   orient N puts the child's (0,0) at (x, y); FS mirrors the child in y
#                   and (x, y) is then the row's top edge (toolchain.md sec. 1)
#   plk_combined    {top {{structure x y} ...}} or {}: every structure in one top cell
# Lengths carry their unit ("1.840um"). cwd = the output folder.

gds nodatestamp yes

proc plk_place {cell x y orient} {
    box 0um 0um 0um 0um
    if {$orient eq "N"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell v child 0 0 parent $x $y
    }
}

foreach st $plk_structures {
    lassign $st name placements labels
    load $name
    foreach p $placements {
        lassign $p cell x y orient
        plk_place $cell $x $y $orient
    }
    # Rail labels in the top cell: "-metal1" makes them sticky, so Magic keeps them on
    # the children's met1 rails instead of moving them to space (the top has no paint).
    foreach l $labels {
        lassign $l net x y
        box $x $y $x $y
        label $net c -metal1
    }
    select clear
    save $name
    gds write $name.gds
}

if {[llength $plk_combined] > 0} {
    lassign $plk_combined top spots
    load $top
    foreach s $spots {
        lassign $s name x y
        plk_place $name $x $y N
    }
    select clear
    save $top
    gds write $top.gds
}
