"""The step law's fine-step reference (make steps): for each cell of a fixed list
(reference_cells: one of every kind of cell the library has) at every Liberty corner, the
cell's decks on the cut index of characterise.reference_conventions under
characterise.REFERENCE_LAW, into build/steps (characterise.characterise_reference, kept
by the bytes of its inputs like every characterisation). tests/test_steps.py holds the
Liberty `make lib` built to it, and holds every cell's kind to the list.

    PYTHONPATH=flow python3 -m plankstack.steps [cell ...]

Runs after `make lib` (a pulse generator's largest load is read off its Liberty), the
(cell, corner) sessions over tools.jobs() workers, the longest (the clocked cells') first.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import characterise as C
from . import kit, tools
from . import liberty as L


def kind(cell):
    """A core cell's kind, as its table runs are made: "latch" or "pulser"
    (plankstack.seqchar) or "combinational"."""
    from . import seqchar
    seq = seqchar.kind_of(C.load_cell(cell))
    return seq.kind if seq else "combinational"


def reference_cells():
    """The fixed list the reference runs on: the central cells of the request
    (../shared/spec/scope.yaml cells.central): an inverter, a tapered four-input NAND
    stack and a transmission-gate mux (both senses of a combinational arc), the pulse
    generator and the pulsed latch: every kind of cell the library has (tests/test_steps.py
    fails on a cell of another kind, which then joins the list)."""
    from . import stages
    core = set(tools.core_cells())
    return [c for c in stages.central_cells() if c in core]


def build(names=None):
    """{(cell, corner): path} of the reference of each cell (default reference_cells())
    and corner."""
    kit.check()
    names = names or reference_cells()
    keys = C.conventions()["liberty_corners"]
    tasks = sorted(((c, k) for c in names for k in keys), key=lambda t: not tools.is_clocked(t[0]))
    progress = tools.Progress("steps", len(tasks))

    def one(cell, key):
        with progress.step(f"{cell} {key}"):
            return C.characterise_reference(cell, key, L.read(C.built(cell, key)))

    with ThreadPoolExecutor(max_workers=tools.jobs()) as pool:
        futs = {t: pool.submit(one, *t) for t in tasks}
        return {t: f.result() for t, f in futs.items()}


def main(argv=None):
    kit.check()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="default: reference_cells()")
    a = ap.parse_args(argv)
    for (cell, key), path in sorted(build(a.cells or None).items()):
        print(f"steps {cell} {key}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
