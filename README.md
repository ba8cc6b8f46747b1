# plankstack

A SKY130 standard-cell library drawn by its own C++17 generator, `plgen`, from
symbolic stick sources on a 5.44 um slice template (16 met1 tracks of 0.34 um,
0.46 um columns). It is the base for a pitch-matched 8-bit logarithmic barrel
shifter with a parity tree and a pulsed-latch pipeline register, measured
against the same RTL built on the kit's `sky130_fd_sc_hd`.

This release holds the spine: one logic cell, `pl_inv_4`, with the tap and fill
it needs (`pl_tap_1`, `pl_fill_1`), taken from stick source through every
sign-off step, each a test that fails CI on a miss.

## Set-up and use

On a fresh machine of the `chip` kind (Magic, netgen, KLayout, ngspice,
OpenROAD, OpenSTA, Icarus and the sky130A kit under `$PDK_ROOT`), two commands
do everything; both install what is missing first (Debian and pip packages, see
`flow/install_deps.sh`), idempotently:

    make        # builds plgen, draws every cell, writes every view and report
    make test   # the tests CI runs (plgen's unit tests, then pytest)

CI runs `.ci/run`, which calls `make test` and prints `UNMET.md`.

One view is rebuilt alone by its target, each writing into its own run folder
under `build/`:

| target | what | run folder |
|---|---|---|
| `make plgen` | the generator (CMake) | build/plgen |
| `make cells` | .mag, LEF and cell summary of every cell, from `cells/<name>/<name>.stk` | build/cells |
| `make gds` | GDS of every cell and of the DRC test structures (Magic) | build/gds |
| `make drc` | Magic `drc(full)` and the kit's KLayout deck on a tap-inv-tap row and a two-row abutment array | build/drc |
| `make ext` | Magic extraction: devices, C, and R+C | build/ext |
| `make lvs` | netgen with the kit's `sky130A_setup.tcl`, against the hand-written CDL | build/lvs |
| `make func` | ngspice on the R+C netlist at tt and ss against Icarus on the Verilog model; DC tests of tap and fill | build/func |
| `make lefcheck` | committed LEF equals regenerated; pins on shapes; OBS | build/lef |
| `make lib` | Liberty at tt, ss, ff, one ngspice session per corner | build/lib |
| `make specify` | the Verilog specify delays agree with the Liberty | (reads only) |
| `make bench` | an independent bench against the Liberty tables | build/bench |
| `make block` | OpenROAD places and routes a chain of 8 `pl_inv_4`; DRC and LVS of the merged GDS | build/block |
| `make sta` | OpenSTA on the routed block at tt and ss with the spec's SDC | build/block |
| `make xor` | KLayout XOR of diff, poly and met1 against every hd cell | build/xor |
| `make reports` | `reports/pl_inv_4.md`, beside `sky130_fd_sc_hd__inv_4` | build/reports |

Committed views change only through explicit targets: `make update-lef`,
`make update-lib` (Liberty and the Verilog specify block), `make update-reports`.

## Layout of the repository

- `rules/sky130_slice.yaml`: the rule table, the one place for every number the
  generator uses: the slice template (pitch, columns, rails, nwell and implant
  edges, device regions), the tap policy, the device list, layer use and each
  design rule by its name in the kit's manual.
- `plgen/`: the generator, a library (`include/plgen`, `src`) with a thin
  command-line tool (`tools/plgen_main.cpp`). Boost.Polygon checks widths,
  spacings, enclosures and areas of what it draws; Boost Graph finds opens and
  shorts. A stick source that breaks a rule is refused with the rule's name and
  the place. Unit tests and refusal goldens (`test/cases/*.ok`) in `plgen/test`.
- `cells/<name>/`: one folder per cell with the stick source (`.stk`), the
  hand-written CDL, the Verilog model with its specify block, and the committed
  LEF and Liberty (one per corner). `cells/plsite.lef` defines the site.
- `flow/`: the sign-off flows: Magic Tcl, KLayout and Python (`flow/plankstack`),
  SPICE benches, OpenROAD Tcl (`flow/block`), and the sign-off values the flows
  use (`flow/signoff`: corners, RC pairs, Liberty conventions, SDC, derates),
  which a test compares with the customer's `signoff.yaml`.
- `tests/`: pytest; inputs the project writes itself in `tests/cases/`, files
  taken from elsewhere in `tests/fixtures/`.
- `reports/`: datasheets. `UNMET.md`: the one list of figures not yet met.

## Stick sources

    cell pl_inv_4
    class core                 # core | welltap | spacer
    columns 4                  # width in 0.46 um columns
    pin A input
    pin Y output function !A
    strip n sky130_fd_pr__nfet_01v8     w=1.30 l=0.15 line=1 : VGND A Y A VGND
    strip p sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15 line=1 : VPWR A Y A VPWR
    gatecontact A line=1
    connect Y li1 : n@2 p@2    # named connection; a bent one is left to the router
    connect VGND li1 : n@1 rail

Terms sit on column lines, gates on the column centres between them; n strips
hug the VGND side of the nmos region and p strips the VPWR side of the pmos
region, with the gate-contact row between. `tap ptap|ntap NET column=C` draws a
tap. Rails, wells, implant bands and the pwell come from the template.

## Packages

Everything the request names is served here: Boost Graph and Boost.Polygon
(Debian `libboost-graph-dev`, `libboost-dev`), Magic, netgen, KLayout, ngspice,
OpenROAD, OpenSTA, Yosys and Icarus (on the machine image). plgen also reads the
rule table with `yaml-cpp` (Debian `libyaml-cpp-dev`); the flows use Python 3
with PyYAML, NumPy, the `klayout` module and pytest.

## Kits

Only sky130A under `$PDK_ROOT`. Any other kit, or none, stops every entry point
(each make target, each `python3 -m plankstack.*` tool and `plgen`) with a
message that says `nokit`.
