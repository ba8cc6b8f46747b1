"""The CI order, in one place: the central cells and the routed block first, then the
sequential cells with their Liberty arcs and the pulser and latch pair, then every other
cell (../shared/spec/scope.yaml: cells.central; scope key
order_central_block_sequential_then_more).

A cell's stage: a central cell is "central", or "sequential" when it has a clock input;
any other cell (the rest of the library, a cell just added) is "more". `make test` builds
each stage's views (make views-<stage>) and then runs its tests (tests/conftest.py puts
each test in the stage of the cell it is parametrized with, else by its module).

    python3 -m plankstack.stages STAGE [VIEW]

prints the cells of STAGE that VIEW works on (every cell of the stage without VIEW), one
line, in name order: what `make <view>@<stage>` passes to the view's module.
"""
import argparse
import sys

import yaml

from . import kit, paths, tools

STAGES = ("central", "sequential", "more")
# Test modules of a stage of their own when no cell parameter places their tests.
SEQUENTIAL_MODULES = ("test_pair", "test_margin", "test_seqlib", "test_keeper_cut")
MORE_MODULES = ("test_new_cell",)


def central_cells():
    """The central cells of the request, as the scope lists them."""
    with open(paths.SCOPE) as f:
        return yaml.safe_load(f)["cells"]["central"]


def stage_of(cell, central=None):
    """The CI stage of a library cell."""
    if cell not in (central if central is not None else central_cells()):
        return "more"
    return "sequential" if tools.is_clocked(cell) else "central"


def module_stage(module):
    """The stage of a test module's tests that no cell parameter places."""
    if module in MORE_MODULES:
        return "more"
    return "sequential" if module in SEQUENTIAL_MODULES else "central"


def _datasheet_here(cell):
    """A core cell whose datasheet plankstack.datasheet writes (a sequential cell's comes
    with the pair's report, datasheet.report_owner)."""
    from . import datasheet
    return (tools.cell_class(cell) == "core" and tools.stick_line(cell, "nearest") is not None
            and datasheet.report_owner(cell) is None)


def _reference_cells():
    from . import steps
    return steps.reference_cells()


# The cells each staged view works on, of a stage's cells (None: every one).
VIEW_CELLS = {
    "lib": None,                                    # core cells characterised, tap and fill physical
    "bench": lambda c: tools.cell_class(c) == "core",
    "func": None,                                   # logic checked; tap and fill by their DC test
    "specify": lambda c: tools.cell_class(c) == "core",
    "reports": _datasheet_here,
    "lvs": None,                                    # netgen where the CDL holds devices, pin order on every cell
    "lefcheck": None,
    "steps": lambda c: c in _reference_cells(),         # its fixed list (plankstack.steps)
}


def cells(stage, view=None):
    """The library's cells (cells/*/) of stage that view works on."""
    if stage not in STAGES:
        raise ValueError(f"unknown stage {stage!r}; one of {STAGES}")
    central = central_cells()
    names = [c for c in tools.cells() if stage_of(c, central) == stage]
    if view is not None:
        if view not in VIEW_CELLS:
            raise ValueError(f"view {view!r} is not staged; one of {sorted(VIEW_CELLS)}")
        keep = VIEW_CELLS[view]
        names = [c for c in names if keep is None or keep(c)]
    return names


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("stage", choices=STAGES)
    ap.add_argument("view", nargs="?", choices=sorted(VIEW_CELLS))
    a = ap.parse_args(argv)
    print(" ".join(cells(a.stage, a.view)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
