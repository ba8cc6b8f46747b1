"""The step law's fine-step reference (make steps): for every core cell (or those named)
at every Liberty corner, the cell's decks on the cut index of
characterise.reference_conventions under characterise.REFERENCE_LAW, into build/steps
(characterise.characterise_reference, kept by the bytes of its inputs like every
characterisation). tests/test_steps.py holds the Liberty `make lib` built to it.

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


def build(names=None):
    """{(cell, corner): path} of the reference of each cell and corner."""
    kit.check()
    names = names or tools.fresh_cells("core")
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
    ap.add_argument("cells", nargs="*", help="default: every core cell")
    a = ap.parse_args(argv)
    for (cell, key), path in sorted(build(a.cells or None).items()):
        print(f"steps {cell} {key}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
