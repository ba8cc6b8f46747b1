# Figures not yet met

The one list. Each row is a key of ../shared/spec/scope.yaml (a row, cell or fault of
the request) that is not yet built and proven, or a figure plankstack does
not meet yet. CI prints this file, and no release is cut while it holds a row. A key
that is built and proven is mapped to its tests in tests/scope_status.yaml instead;
tests/test_scope_status.py holds the two lists to the scope. Nothing else is skipped.

| key | section | figure | now | where |
|---|---|---|---|---|
| `slice_2bit` | template | central cells tile into a 2-bit slice that clears every check | the five central cells are drawn and clear every check alone and in the abutment array and block; no 2-bit slice tiled yet | not yet filed |
| `pl_inv_8` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_buf_8` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_clkbuf_16` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_nand2_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_nor2_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_nor4_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_mux2i_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_xor2_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_xnor2_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_xor3_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_plat_rb_2` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_tspc_1` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_tspc_rb_1` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_conb_1` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_tap_1` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | every check passes; no datasheet beside sky130_fd_sc_hd__tapvpwrvgnd_1 yet | not yet filed |
| `pl_fill_1` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | every check passes; no datasheet beside sky130_fd_sc_hd__fill_1 yet | not yet filed |
| `pl_fill_4` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `pl_decap_8` | cells | cell: every view and check of a cell (scope cells.views, cells.checks) | not built | not yet filed |
| `elmore_forms` | stack_study | worst-case tPHL and tPLH, Elmore, exponential sizing alpha^i (W/L) | not built | not yet filed |
| `alpha_sweep_nand4_4` | stack_study | alpha swept for pl_nand4_4 on extracted netlists | not built | not yet filed |
| `alpha_sweep_nor4_2` | stack_study | alpha swept for pl_nor4_2 on extracted netlists | not built | not yet filed |
| `fom` | stack_study | FOM = 1/(A P tp) and its weighted-exponent form | not built | not yet filed |
| `alpha_picked` | stack_study | alpha picked per cell from the FOM | not built | not yet filed |
| `elmore_vs_extracted` | stack_study | Elmore predictions against extracted delays, reported | not built | not yet filed |
| `tiler` | macro | a tiler assembles pl_bshift8 from the cells | not built | not yet filed |
| `sleep_vector_search` | macro | ngspice leakage for each of the 256 states; minimum parked in the static latches | the 256-state bench exists and runs on the hd build (`plankstack.sleepleak`); no tiled macro to search | tiler |
| `extracted_vs_icarus` | macro | extracted macro in ngspice against Icarus on the RTL, generated vectors in tests/cases, tt and ss | the RTL, its reference model and the vectors exist (`make rtl`, tests/cases/bshift8); no tiled macro to extract | tiler |
| `side_by_side` | macro | area, worst path and sleep leakage of both builds side by side | the hd side is built and reported (reports/pl_bshift8_hd.md); the tiled macro is not | tiler |
| `tspc_retention` | margin | TSPC dynamic-node retention with the clock stopped, reported | not built | not yet filed |
| `width_16` | next_release | 16-bit width | not built | next release |
| `width_32` | next_release | 32-bit width | not built | next release |
| `rotate` | next_release | rotate option | not built | next release |
| `arith_shift` | next_release | arithmetic-shift option | not built | next release |
| `scan_plat` | next_release | scan pulsed latch | not built | next release |
| `funnel_shifter` | next_release | funnel shifter | not built | next release |
| `corners_all` | next_release | the full set of corners and -40 to 125 C by make target | not built | next release |
