# pl_bshift8 on sky130_fd_sc_hd: the baseline

The RTL of ../shared/spec/macro.md (rtl/pl_bshift8.v, PARK = b2) built on the kit's
sky130_fd_sc_hd by Yosys and OpenROAD (OpenROAD-flow-scripts, platform sky130hd) with the
project's SDC and derates (flow/signoff), and signed off by the project's own flows
(`plankstack.hdbuild`: OpenRCX and OpenSTA per corner, Magic drc(full) and the kit's KLayout
deck, Magic extraction and netgen, Icarus on the routed netlist). Written by
`make update-hd-report` (`plankstack.hdreport`) with every state's leakage in
pl_bshift8_hd_leakage.csv; `make hd-report` rebuilds both and holds these figures to the rebuild:
areas exactly, path times and leakage within 1%.

Run: `make update-hd-report` at commit 7389fc848c8b; inputs sha256 6e1354732bc59a83 (13 files: the RTL, the ORFS design configuration, the project's SDC, derates and sign-off conventions, the spec, and the kit's Liberty, LEF and SPICE of sky130_fd_sc_hd).

## Area

| | um2 |
|---|---|
| die | 2566.44 |
| core | 2212.12 |
| cells | 1438.88 |

Cells: as OpenROAD's design area counts them, logic cells and taps (no fill, no decap).

## Worst paths

OpenSTA on the OpenRCX SPEF of each corner (the kit's rule file of the corner's RC set), the
kit's Liberty of the corner, the project's SDC and derates. Times in ns; the arrival is from
the clock edge, the delay from the start point.

| corner | RC | check | start | end | arrival | delay | slack |
|---|---|---|---|---|---|---|---|
| tt | nom | setup | `dirq$_DFF_PP0_/Q` | `P` | 1.9934 | 1.2562 | +1.9066 |
| tt | nom | hold | `SLEEP` | `shq[2]$_DFF_PP0_/RESET_B` | 1.3265 | 0.3265 | +0.5589 |
| ss | max | setup | `dirq$_DFF_PP0_/Q` | `P` | 3.8788 | 2.4366 | +0.0212 |
| ss | max | hold | `SLEEP` | `shq[2]$_DFF_PP0_/RESET_B` | 1.4475 | 0.4475 | +0.0993 |
| ff | min | hold | `SLEEP` | `shq[2]$_DFF_PP0_/RESET_B` | 1.2511 | 0.2511 | +0.7117 |

## Sleep leakage

Supply power (VDD x the current the cells return through VGND and VNB) with SLEEP = 1, CLK = 0,
D = SH = DIR = 0, for each of the 256 parked values of Dq (the build with PARK = that value),
ngspice on the kit's cell SPICE (`plankstack.sleepleak`). The kit's Liberty leakage of the
same states beside it, for reference only. No cell of the build holds the kit model's bad point
(sky130_fd_pr__pfet_01v8_hvt, W = 0.42 um, L = 0.45 to 0.5 um, which leaks microamps at ss):
the kit's delay cells, where it is, are kept out of the build. nW.

| corner | states | min | at PARK | mean | max | at Dq | kit Liberty min | mean | max |
|---|---|---|---|---|---|---|---|---|---|
| tt | 256 | 0.79542 | ff | 0.93561 | 1.0826 | 00 | 0.71343 | 0.75176 | 0.79244 |
| ss | 256 | 0.92437 | 08 | 1.0289 | 1.1307 | f7 | 884.46 | 914.67 | 938.72 |
| ff | 256 | 2.5218 | ff | 3.0025 | 3.5068 | 00 | 1.6512 | 2.0097 | 2.3836 |

## Flow settings changed from ORFS's defaults

| setting | default | why |
|---|---|---|
| CORNERS = tt ss ff, TT_LIB_FILES, SS_LIB_FILES, FF_LIB_FILES = the kit's Liberty of each corner | one corner, the platform's edited copy of the tt Liberty | repair_design and repair_timing fix setup, hold and the design rules over the sign-off corners of flow/signoff/corners.yaml, so ss (the slow corner of the 5 ns clock) and ff (hold) are met by construction; the sign-off STA reads the same kit files |
| LIB_FILES = the kit's tt Liberty (command line) | the platform's copy of the tt Liberty | synthesis (ABC) maps onto the kit's own library, the one the sign-off reads |
| CORE_UTILIZATION = 40 | none (required by ORFS) | a small design; leaves the router room (the ORFS sky130hd examples' figure) |
| ABC_AREA = 1 | 0 (ABC's speed script) | the request compares area; the 5 ns clock is met at tt and ss with the area script |
| DONT_USE_CELLS += sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* | the platform's list | dlygate4sd3_1 holds sky130_fd_pr__pfet_01v8_hvt W = 0.42 um L = 0.5 um, the kit model's bad point (it leaks microamps at ss, 100 C); hold repair would reach for the delay cells |
| PDN_TCL = flow/hd/pdn.tcl, PWR_NETS_VOLTAGES = VPWR 1.8, GND_NETS_VOLTAGES = VGND 0.0 | the platform's pdn.tcl with nets VDD, VSS | the supply nets carry the macro's power pin names (VPWR, VGND) as the spec, the gate-level bench and LVS expect; the grid is the platform's, unchanged |
| SDC_FILE = build/hd/pl_bshift8.sdc | none (required by ORFS) | the project's plankstack.sdc and derate.tcl concatenated byte for byte: one source |
| DONT_BUFFER_PORTS = 1 | 0 (a buffer behind every input, before every output) | the outputs' 10 fF load needs no buffer, and each cost 0.2 ns at ss on the path to P; setup at ss is met with it, CTS_BUF_LIST and SETUP_SLACK_MARGIN (the report's worst paths give the slack of this build; the run with ORFS's defaults that missed it is not recorded) |
| CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_16, CTS_CLUSTER_SIZE = 20 | every clock buffer of the platform, clusters chosen by CTS | one buffer level for the 12 registers: ORFS's default tree had two levels of clkbuf_4, 0.5 ns of clock insertion at ss, all of it lost on the register-to-output paths |
| SETUP_SLACK_MARGIN = 0.3 | 0 | repair_timing aims 0.3 ns past zero (a stricter target, no check relaxed) so the placement-stage repair leaves room for the routed parasitics at ss |
| OR_SEED = 1, SYNTH_REPEATABLE_BUILD = 1, NUM_CORES = PLANKSTACK_JOBS (2) | no seed, 1, every core | a repeatable build on a bounded number of cores |
