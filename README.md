# plankstack

A SKY130 standard-cell library drawn by its own C++17 generator, `plgen`, from
symbolic stick sources on a 5.44 um slice template (16 met1 tracks of 0.34 um,
0.46 um columns). It is the base for a pitch-matched 8-bit logarithmic barrel
shifter with a parity tree and a pulsed-latch pipeline register, measured
against the same RTL built on the kit's `sky130_fd_sc_hd`.

This release holds the five central cells of the request, each taken from stick
source through every sign-off step, each a test that fails CI on a miss: `pl_inv_4`;
`pl_nand4_4`, a four-input NAND whose NMOS stack is tapered (alpha^i (W/L) from the
output, alpha a param of its source); `pl_tgmux2_2`, an inverting two-input mux of
transmission gates; `pl_pgen_1`, the shared pulse generator; and `pl_plat_2`, a static
pulsed latch with a weak keeper; all sized for sleep leakage; with the tap and fill
they need (`pl_tap_1`, `pl_fill_1`). The pulse generator and latch are also
characterised as a pair against CLK (`make pair`, `reports/pl_plat_2.md`). The macro
itself, `pl_bshift8`, is written in RTL (`rtl/pl_bshift8.v`) with a reference model and
committed vectors, and built on the kit's sky130_fd_sc_hd through the same sign-off as
the baseline the tiled macro will be measured against (`make hd`, `make sleepleak`,
`reports/pl_bshift8_hd.md`). Every
connection of a cell is drawn by plgen's maze router (Lee/A* on the track grid, Boost
Graph and Boost.Polygon). Every flow and test is generic over `cells/*/`, so the next
cells get every check by being added (see "Adding a cell"); `UNMET.md` lists
everything of the request not yet built.

## Set-up and use

On a fresh machine of the `chip` kind (Magic, netgen, KLayout, ngspice, OpenROAD,
OpenSTA, Yosys, Icarus and the sky130A kit under `$PDK_ROOT`), two commands do
everything; both install what is missing first, once per build folder (`flow/install_deps.sh`,
its stamp `build/.deps`; `.ci/run` runs it itself first:
Debian `cmake g++ make libboost-dev libboost-graph-dev libyaml-cpp-dev` after one
`apt-get update`; pip `pytest pytest-xdist PyYAML klayout numpy`; it checks that `magic
netgen klayout ngspice openroad sta iverilog vvp yosys cmake` are on PATH and stops if one
is not, as they come with the machine image):

    make        # builds plgen, draws every cell, writes every view and report (JOBS at once)
    make test   # the tests CI runs (plgen's unit tests, then each CI stage's views and tests)

CI runs `.ci/run`, which calls `make test` under a 60-minute bound, prints the run's time
table (`plankstack.citime`: per stage, per test module, per flow) and `UNMET.md`.
`make test` works in the CI order (`plankstack.stages`), one stage after another and
only while they pass: the central cells' checks and the routed block, then the
sequential cells with their Liberty arcs and the pulser and latch pair, then every other
cell. Each stage first builds its views (`make views-central|views-sequential|views-more`,
`make -j`, every core busy) and then runs its tests over `JOBS` pytest-xdist workers
(`pytest tests -n 2 --ci-stage central` runs one). The tests read what make built: every
flow keeps its results with a fingerprint of the bytes of its inputs (a cache in its run
folder, written atomically, computed under a lock), and a test that finds a view missing
or made from other inputs fails, naming the target that rebuilds it; only the damaged
copies a test plants are simulated in the tests. `make lib@central` (any view of
`STAGED_VIEWS`, any stage) builds one view of one stage's cells.

`make JOBS=N` sets how many simulator sessions and tool threads run at once (default
`nproc`; each ngspice session runs one thread); the flows read it as `PLANKSTACK_JOBS`,
and the ngspice sessions of every process of a run share `JOBS` slots (lock files in
`build/.slots`), so views built side by side by `make -j` stay within it.
Every long step prints one line as it starts and one as it ends, with the view, the
cell and corner, and the count done of the total (`lib: done pl_inv_4 tt (7.5 s) [1/3 done]`).

One view is rebuilt alone by its target, each writing into its own run folder under
`build/`. Every flow takes its cells from `cells/*/` by class (core, welltap, spacer),
never from a list, and refuses a view older than what it is made from (stick source,
rule table, plgen binary), naming the target that rebuilds it; make rebuilds first.

| target | what | run folder |
|---|---|---|
| `make plgen` | the generator (CMake) | build/plgen |
| `make test-plgen` | plgen's unit tests, refusal goldens and the router's unit tests (CTest) | build/plgen |
| `make route-bench` | the router on generated cases of growing size: nets routed, rip-ups, time | (prints only) |
| `make rulecheck` | the rule table against the kit's own rules (`plankstack.kitrules`: Magic's tech file, the KLayout decks); `make cells` runs it first | (reads only) |
| `make cells` | .mag, LEF and cell summary of every cell, from `cells/<name>/<name>.stk` | build/cells |
| `make gds` | GDS of every cell and of the DRC test structures (Magic) | build/gds |
| `make drc` | Magic `drc(full)` and the kit's KLayout deck on each core and spacer cell between taps and on the abutment array (every ordered pair of cells side by side) | build/drc, build/gds |
| `make ext` | Magic extraction: devices, C, and R+C, written in a canonical order | build/ext |
| `make lvs` | netgen with the kit's `sky130A_setup.tcl`, against the hand-written CDL | build/lvs |
| `make func` | ngspice on the R+C netlist at tt and ss against Icarus on the Verilog model, every input state and three sensitised edges of each input (a non-unate input's edges held to their own state-dependent specify paths), each edge's delay at the SDC point against the specify block within 10 % or 2 ps (a bound that also covers the Liberty's bilinear interpolation between its index points); the latch: pulse writes of 0 and 1, holds with D moving behind the closed latch, transparency, D -> Q and P -> Q timed; the pulse generator: a pulse after each CLK rise and none after a fall, CLK -> P timed; DC tests of tap and fill | build/func |
| `make lefcheck` | committed LEF equals regenerated; SIZE, pins on shapes and OBS on both | build/lefcheck |
| `make lib` | Liberty at tt, ss, ff, one ngspice session per cell and corner; every table run under error-controlled time steps with tight tolerances (`characterise.STEP_LAW`: largest step 20 times the fixed steps used before, `reltol=1e-6 trtol=0.1 chgtol=1e-16`; the latch's and pulse generator's `SEQUENTIAL_STEP_LAW`, reltol 1e-5; each measured transition at least 10 accepted time points; the KLU solver after the DC leakage states), held by `tests/test_steps.py` to a fine-step reference (a quarter of those fixed steps) within 0.1 % or 0.1 ps; the latch and the pulse generator by `plankstack.seqchar` (a `latch` group; D -> Q, P -> Q; setup and hold of D against P falling by bisection to 1 ps, each bisection started at the committed figure's grid cell and ending where the full halvings would; min pulse widths; the pulse generator's P a `pulse_clock` with CLK -> P `combinational_rise` and `combinational_fall` arcs; leakage per state, held states reached by a transient) | build/lib (Liberty), build/char (decks, logs), build/steps (the reference) |
| `make steps` | the step law's fine-step reference (`plankstack.steps`): every core cell at every corner, the fastest and slowest index slew at the smallest and largest load, the first arc of each sense, under a quarter of the fixed steps used before; `tests/test_steps.py` holds the Liberty to it within 0.1 % or 0.1 ps | build/steps |
| `make specify` | the Verilog specify delays agree with the committed Liberty | (reads only) |
| `make bench` | an independent bench against the Liberty tables (the sequential cells' by `plankstack.seqbench`: its own bisections, real drivers, every entry type) | build/bench |
| `make block` | OpenROAD places and routes `pl_block` (netlist generated from the cells' LEFs): a chain through every combinational core cell, and on a clock port CLK the pulse generators (USE CLOCK outputs), each clocking one latch that captures the chain's end; DRC and LVS of the merged GDS | build/block |
| `make sta` | OpenSTA on the routed block at tt and ss with the spec's SDC (the clock propagated through the pulse generators): worst paths, and the worst setup and hold checks at the latches, each held to an independent figure from the Liberty tables | build/block |
| `make xor` | KLayout XOR of diff, poly and met1 against every hd cell | build/gds |
| `make pair` | `plankstack.pair`: pl_pgen_1 driving pl_plat_2 and seven more latches on a met2 line (8 x 5.44 um), from the extracted netlists, beside the kit's dlxtp_1 on the same pulser and dfxtp_1 clocked directly (their own layouts extracted the same way): setup and hold of D against CLK by bisection (a stated count of steps), with the criterion STA reads (seqchar's, against the D -> Q delay) and the flop-like one (CLK -> Q pushed out 10 %), the boundary pairs, CLK -> Q, clock energy, leakage per state (`plankstack.seqleak`), area per bit with an eighth of the pulser, at tt, ss and ff; an independent deck (`plankstack.pairbench`); STA's composition of the latch's and pulser's Liberty held to the bench; the margins (`plankstack.margin`: pulse against write time at ss, keeper overpowered at ss and ff, the keeper-cut copy's retention); each bisection started at the committed report's figure's grid cell (the full halvings where the guess is stale), each session in a run folder of its own, the longest first; `make update-pair` writes `reports/pl_plat_2.md`; `make pair-index` adds the pair at every index slew (build/pair/pair_index.md) | build/pair |
| `make reports` | `reports/<cell>.md` of every core cell beside its nearest hd cell (the latch's and pulse generator's: the pair's report): ours, the hd cell's own layout extracted and characterised through the same flow (`plankstack.kitchar`), and the kit's Liberty for reference; every arc, pin and input state; a "What changed" section from `reports/changes/<cell>.yaml` | build/reports, build/kitchar, build/leakbench |
| `make rtl` | `rtl/pl_bshift8.v` (the macro of `../shared/spec/macro.md`, PARK a parameter) in Icarus (`plankstack.rtlsim`, `tests/cases/bshift8/tb_pl_bshift8.v`) on the committed vectors `tests/cases/bshift8/*.hex`: directed (every SH and DIR for 21 values of D), random (seed 8, 511) and the sleep protocol with CLK held low, written by the bit-by-bit reference model `plankstack.bshift_model` | build/rtl |
| `make hd` | the same RTL on the kit's sky130_fd_sc_hd: Yosys and OpenROAD (OpenROAD-flow-scripts, platform sky130hd, `flow/hd/config.mk`: the settings changed from its defaults each say why) with the project's SDC and derates, then the project's sign-off (`plankstack.hdbuild`): OpenRCX and OpenSTA at tt, ss, ff (setup, hold, max transition, capacitance, fanout), Magic drc(full) and the KLayout deck on the final GDS, Magic extraction and netgen, Icarus on the routed netlist on the same vectors | build/hd |
| `make sleepleak` | the sleep-leakage bench (`plankstack.sleepleak`) on the hd build's routed netlist and the kit's cell SPICE: supply power with SLEEP = 1, CLK = 0, D = SH = DIR = 0 for each of the 256 parked values of Dq at tt, ss, ff (the Dq flops set or reset per bit, states switched in one ngspice session by `alter`), the kit's Liberty for the same states beside it, cells at the kit model's bad point named; held to the sum of single-cell ngspice leakages | build/sleepleak |
| `make hd-report` | `reports/pl_bshift8_hd.md` regenerated (`plankstack.hdreport`: areas, worst setup and hold paths, sleep leakage min with its PARK, mean and max per corner, the flow settings) and held to the committed one: areas exactly, path times and leakage within 1 % | build/hd/report |

Leakage, wherever it is measured (the characteriser, the independent bench, the
leakage bench of the datasheets), is VDD times the current the cell returns through
its ground pins at an operating point with gmin 1e-21 S (`plankstack.tools`, which
says why: the supply side of a stack that leaks femtoamps is below what ngspice
resolves, and a larger gmin adds its own current across every junction); a run whose operating
point did not converge is refused.

Committed views change only through explicit targets: `make update-vectors` (the
function-check vectors, `tests/cases/funcsim/`), `make update-lef`,
`make update-lib` (Liberty and the Verilog specify block), `make update-reports`,
`make update-pair`, `make update-rtl-vectors` (`tests/cases/bshift8/`), `make
update-hd-report` (`reports/pl_bshift8_hd.md`).
Outputs are deterministic (no date, no absolute path; netlists in a canonical order),
so the caches of `lib` and `bench`, keyed on their inputs' bytes, hold when nothing
changed; `flow/bench_make.sh` times a first and a second `make` in a fresh clone.

## Adding a cell

A new folder `cells/<name>/` is picked up by every flow and test by being there. Write:

1. `cells/<name>/<name>.stk`, the stick source (see below), with its `class`;
2. `cells/<name>/<name>.cdl`, the hand-written schematic (X cards with the kit's full
   device names, pins in name order);
3. `cells/<name>/<name>.v`, the Verilog model with an empty `specify ... endspecify`
   block (`timescale 1ns/...`);
4. a core cell also: `tests/cases/funcsim/<name>.vec`, its function-check vectors
   (`make update-vectors` writes them from the cell's function: every input state,
   three sensitised edges of each input, holds), and a
   `nearest sky130_fd_sc_hd__...` line in its stick source for its datasheet (the
   kit cell's numbers then go to `tests/fixtures/<kit cell>/`, see the README there).

Then `make update-lef update-lib update-reports` writes the committed LEF, Liberty,
specify block and datasheet, and `make test` checks them. Nothing else names a cell.

## Layout of the repository

- `rules/sky130_slice.yaml`: the rule table, the one place for every number the
  generator uses: the slice template (pitch, columns, rails, nwell and implant
  edges, device regions), the tap policy, the device list, layer use and each
  design rule by its name in the kit's manual (`rules:`, each compared with the kit's
  own value by `make rulecheck`), and the project's own drawing choices (`drawing:`).
- `plgen/`: the generator, a library (`include/plgen`, `src`) with a thin
  command-line tool (`tools/plgen_main.cpp`). Boost.Polygon checks widths,
  spacings, enclosures and areas of what it draws; Boost Graph finds opens and
  shorts. A stick source that breaks a rule is refused with the rule's name and
  the place. Unit tests and refusal goldens (`test/cases/<case>/<case>.ok`) in `plgen/test`.
- `cells/<name>/`: one folder per cell with the stick source (`.stk`), the
  hand-written CDL, the Verilog model with its specify block, and the committed
  LEF and Liberty (one per corner). `cells/plsite.lef` defines the site.
- `flow/`: the sign-off flows: Magic Tcl, KLayout and Python (`flow/plankstack`),
  SPICE benches, OpenROAD Tcl (`flow/block`), and the sign-off values the flows
  use (`flow/signoff`: corners, RC pairs, Liberty conventions, SDC, derates),
  which a test compares with the spec's `signoff.yaml`. `plankstack.stages` holds the CI
  order, `plankstack.citime` tabulates a run's time, and `plankstack.cellcost` (a
  benchmark, not a test) times what one more cell adds to CI in two scratch copies of
  the tree (`taskset -c 0,1 python3 -m plankstack.cellcost pl_inv_4`).
- `tests/`: pytest; inputs the project writes itself in `tests/cases/`, files
  taken from elsewhere in `tests/fixtures/`. `tests/scope_status.yaml` maps each key of
  the request's scope (`../shared/spec/scope.yaml`) that is built to the tests that
  prove it.
- `rtl/`: the macro's RTL. `flow/hd/`: the hd build's ORFS design configuration.
- `reports/`: datasheets, the hd baseline `pl_bshift8_hd.md`, `liberty_changes.md` (what
  the step laws changed in the committed Liberty) and `ci_time.md` (the pinned two-core CI
  run this tree landed with). `UNMET.md`: the one list: every key of the scope not yet
  built and proven, and every figure not yet met (`tests/test_scope_status.py` holds
  the two lists to the scope).

## Stick sources

    cell pl_inv_4              # [a-z0-9_]+, the name of its folder and file
    class core                 # core | welltap | spacer
    columns 4                  # width in 0.46 um columns
    nearest sky130_fd_sc_hd__inv_4   # the kit cell its datasheet stands beside
    pin A input
    pin Y output function !A
    strip n sky130_fd_pr__nfet_01v8     w=1.30 l=0.15 line=1 : VGND A Y A VGND
    strip p sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15 line=1 : VPWR A Y A VPWR
    gatecontact A line=1
    connect A    li1 : gc@1    # a connection: a net, the layers it may use, its anchors
    connect Y        : n@2 p@2 # no layers named: the rule table's routing.data_layers
    connect VGND li1 : n@1 rail

Terms sit on column lines, gates halfway between them; n strips hug the VGND side
of the nmos region and p strips the VPWR side of the pmos region, with the
gate-contact row between. A gate joins its net's nearest contact on that row; where
the n and p gates of one column line carry different nets (a transmission gate's),
`gatecontact NET line=L side=n` puts a contact just above the n gate (licon.14 from its
diffusion), which that gate alone joins, and the p gate takes the row (a poly contact
on the p side would stand in the psdm band, which licon.9 forbids); its anchor is
`gcn@L`.

Pins: `pin NAME input [clock]`, and an output is combinational (`function EXPR`), a
pulse (`pulse CLOCK`: high for a while after each rising edge of the clock input CLOCK)
or a latch's (`latch DATA enable ENABLE`: follows DATA while the clock input ENABLE is
high). Clock pins and pulse outputs are `USE CLOCK` in the LEF. The rule table's
`devices.clock_pmos` (sky130_fd_pr__pfet_01v8) may stand only on the clock path: every
gate of such a strip is a clock input or a net a device gated from the clock path
drives through its channel; and a cell holding one draws no hvtp, so no hvt pfet may
stand beside it (`tests/test_clock_path.py` checks the same on every extracted
netlist). `tap ptap|ntap NET column=C` draws a tap. `net NAME ...`
declares internal nets; every net a source uses is a pin, a rail (VGND, VPWR) or a
declared net. Rails, wells, implant bands and the pwell come from the template.

A series stack (pl_nand4_4):

    param alpha 1.2            # a named number; plgen --param alpha=1.3 redraws at another
    strip n sky130_fd_pr__nfet_01v8 w=1.00 l=0.18 line=1 pitch=2 taper=alpha from=Y : VGND A ~n1 B ~n2 C ~n3 D Y

- `pitch=P`: terms P columns apart (default 1: gates on column centres; 2: gates on
  column lines, room for a longer gate or a step in the diffusion); a gate is at most
  P columns long.
- `~net`: a term without a contact, the shared diffusion of a stack (inner terms only).
- `taper=ALPHA from=NET`: the device at position i from the nearest term of NET gets
  `w * ALPHA^i` (alpha^i (W/L) at one L), rounded to the grid; ALPHA is a number or a
  param. A term between gates of two widths steps poly.7 beyond the wider gate and
  stands poly.4 clear of the narrower one, so a taper needs pitch=2.
- `fingers=N` (a number or a param): the sequence drawn N times, each copy mirrored
  against the last and sharing its end term, each device as N fingers of w/N; the
  copies' uncontacted nets get their own names (n1_f2, ...).

Every `connect` is routed by plgen's maze router (below), straight ones included;
anchors are `n@L`, `p@L` (a term's contact stack on column line L), `gc@L` (a gate
contact on the row), `gcn@L` (an n-side gate contact) and `rail`; layers are `poly`, `li1`, `met1` (`met2` is kept for the lines
that cross slices). A pin's label, the extracted port, stands at the middle of the
first anchor of its first connection.

plgen refuses, with `file:line:` and the rule or reason, a non-zero exit and
nothing written: a repeated `cell`, `class`, `columns`, `nearest`, `pin` or `param`
line, a repeated or unknown key, a function that does not parse or names anything but
input pins, a pulse's clock or a latch's enable that is not a clock input, a
`devices.clock_pmos` off the clock path or beside an hvt pfet, a side contact with no n
gate of its net on its line, a net that is not a pin, rail or declared net, overlapping strips,
transistors in a welltap or spacer cell, a core cell without a strip or an output, a
number that is not finite, does not fit the cell or is off the grid, a width below
difftap.2 or above its region, a taper's step with no room, an uncontacted end term or
gate, a `--param` the source does not declare, a connection that cannot be routed (with
the net, its anchors and where the search got stuck), and a cell name that is not
[a-z0-9_] or not its folder's. Each refusal is a golden in `plgen/test/cases/<case>/`.

## The maze router

`plgen/include/plgen/router.hpp`, a library component of its own (it takes a grid,
obstacles and nets, not a cell), used by the cell builder now and by the tiler later.

- Graph: a vertex per routing layer (poly, li1, met1, met2) and grid point, an edge
  between neighbours on a layer and a cut (licon, mcon, via) between layers at a
  point; `boost::adjacency_list`, searched per connection with `boost::astar_search`
  on a `boost::filtered_graph` that leaves out what the net may not use.
- Grid (rule table `routing:`): x on half columns (every column line and centre), y at
  m1.1 + m1.2, the densest met1 rows the rules allow, so that neighbouring met1 wires
  stand exactly at m1.2. Wires are drawn at each layer's minimum width.
- Costs: resistances, as the kit states them (sky130A.tech, extract style ngspice,
  nominal variants: li1 12.8, met1 and met2 0.125, poly 48.2 ohm per square; mcon 9.3,
  via 4.5, poly contact 152 ohm per cut). `make rulecheck` checks them against the
  kit's file. A wire step costs sheet x length / width; a terminal is reached for free
  at its middle and at its own resistance elsewhere. The heuristic is the Manhattan
  distance at the cheapest ohms per um (admissible).
- Blocking: a grid point or edge is blocked where its shape would stand closer than
  the rule to a shape of another net (cuts: to any cut of their kind), with
  Boost.Polygon's rectangles rasterised onto the grid; above each terminal a cut's pad
  is kept for its net. A path whose own cuts crowd each other is searched again
  without the later one.
- Nets: in source order; a multi-terminal net grows a tree (nearest terminal next);
  a net blocked by nets routed before it rips them up and they are routed again, up to
  `routing.max_ripups` nets. The same input gives byte-identical output.
- Check: width, spacing, enclosure and area of everything it adds, with Boost.Polygon
  against the rule table (`check_route_layers`); gaps of a net's own shapes closer
  than the rule are closed.
- Tests: `plgen/test/router_unit.cpp` (shortest paths, detour, layer change, poly
  strap, an unroutable net, rip-up and its bound, determinism, the congested case at
  exactly m1.2) and `tests/test_router.py` (the planted fault: the router's met1
  spacing one grid step below m1.2, a patch in `tests/patches/` that the test applies
  to a scratch copy of plgen's source and builds there, caught by plgen's rule check,
  Magic drc(full) and the KLayout deck).
- Planted faults are patches (`tests/patches/*.patch`, each headed by lines saying it
  is a deliberate test bug and what it plants) that a test applies with `git apply` to
  a scratch copy of the source; the damage generators that edit copies of data (a
  `.mag`, a row of cells) are the tests' own (`tests/damage.py`). No product file has a
  fault switch (`tests/test_router.py` holds that).
- `make route-bench` routes generated cases of growing size (fixed seed) and prints
  nets routed, rip-ups and time per case.

## Packages

Everything the request names is served here: Boost Graph and Boost.Polygon
(Debian `libboost-graph-dev`, `libboost-dev`), Magic, netgen, KLayout, ngspice,
OpenROAD, OpenSTA, Yosys and Icarus (on the machine image; install_deps checks each). plgen also reads the
rule table with `yaml-cpp` (Debian `libyaml-cpp-dev`); the flows use Python 3
with PyYAML, NumPy, the `klayout` module and pytest.

## Kits

Only sky130A under `$PDK_ROOT`. Any other kit, or none (PDK_ROOT unset, empty, or
holding another kit; PDK naming another kit), stops every entry point (each make
target, each `python3 -m plankstack.*` tool and `plgen`) with a message that says
`nokit`.
