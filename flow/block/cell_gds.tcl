# GDS of each cell used by the block, written by Magic from the plgen .mag
# views into the run folder. Inputs via env: BLOCK_CELL_DIRS (folders holding
# <cell>.mag), BLOCK_CELLS.
foreach d $env(BLOCK_CELL_DIRS) { addpath $d }
# creation date 0; plankstack.block.cell_gds zeroes the modification date after writing
gds nodatestamp yes
foreach c $env(BLOCK_CELLS) {
    load $c
    gds write $c.gds
}
quit -noprompt
