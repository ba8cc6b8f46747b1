# Write one GDS per plgen cell, and one library GDS holding every cell (no top).
# Sourced by the run script plankstack.gds writes, after plan.tcl has set:
#   plk_cell_dirs  folders holding <cell>.mag (relative to the run folder)
#   plk_cells      cells to write
#   plk_library    library GDS name without .gds ("" = none)
#   plk_library_pitch  x spacing of the cells in the throw-away library top
# Run with the kit's magicrc, cwd = the output folder.

foreach d $plk_cell_dirs { addpath $d }
# creation date 0; plankstack.gds zeroes the modification date after writing
gds nodatestamp yes

foreach c $plk_cells {
    load $c
    gds write $c.gds
}

if {$plk_library ne ""} {
    # `gds library yes` writes the children of the current cell but not the cell itself:
    # a throw-away top holds one instance of each cell and is never saved.
    load plk_library_top
    set x 0.0
    foreach c $plk_cells {
        box 0um 0um 0um 0um
        getcell $c child 0 0 parent ${x}um 0um
        set x [expr {$x + [string trimright $plk_library_pitch um]}]
    }
    gds library yes
    gds write $plk_library.gds
    gds library no
}
