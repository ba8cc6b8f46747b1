"""The sequential characteriser's bisections (plankstack.seqchar.bisect) warm-started
from a guess give the full halvings' result.

A bisection's halvings can only end on a cell of its bracket's grid (the bracket over
2^count); with a guess (the committed Liberty's figure) bisect runs the cell nearest the
guess, and its neighbour toward the boundary, and keeps the halvings for a stale guess.
On a verdict monotone in bis_x (an RC step response, no device models: a fraction of a
second per run), each guess (on the boundary's cell, one cell either way, many cells
off, outside the bracket) must end on the same cell as no guess, with the bracket's ends
checked as before, in the number of runs the docstring states; a floor (the failing end
passing, as a min_pulse_width's may) likewise.
"""
import math
import os
import re

import pytest

from plankstack import paths, seqchar, tools

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
# An RC (1 kohm, 1 pF: tau 1 ns) driven by a 1 ps step at T_STEP ns; a run passes when the
# output has crossed half the step by bis_x ns: from BOUNDARY = T_STEP + tau ln 2 on.
T_STEP = 0.1
BOUNDARY = T_STEP + 1.0 * math.log(2)
BODY = ["tran 5p 2.6n 0 5p", "echo RUN", "let t_c = bis_x * 1e-9",
        "meas tran vc find v(out) at=$&t_c", "let ok = (vc gt 0.5)"]
LO, HI = 0.2, 2.5            # the bracket: fails at LO, passes at HI
FLOOR = (1.0, 1.5)           # a bracket whose failing end passes too


def run(tags, tmp):
    """{tag: {"hi", "lo", "w", "okhi", "oklo", "runs"}} of one ngspice session with a
    bisection per tag ({tag: (lo, hi, guess)})."""
    ctl = []
    for tag, (lo, hi, guess) in tags.items():
        ctl += [f"echo BEGIN {tag}"] + seqchar.bisect(tag, lo, hi, BODY, guess) + [f"echo END {tag}"]
    deck = "\n".join(["* bisect test", f"Vs in 0 pwl(0 0 {T_STEP}n 0 {T_STEP + 0.001}n 1)", "R1 in out 1k", "C1 out 0 1p",
                      ".control", "set numdgt=12", *ctl, ".endc", ".end", ""])
    log = tools.ngspice(deck, tmp, "bisect")
    out = {}
    for tag in tags:
        part = log[log.index(f"BEGIN {tag}"):log.index(f"END {tag}")]
        got = {k: float(re.search(rf"^{tag}_{k} = (\S+)", part, re.M).group(1)) for k in ("hi", "lo", "w", "okhi", "oklo")}
        got["runs"] = part.count("RUN")
        out[tag] = got
    return out


@pytest.fixture(scope="module")
def results():
    """The full halvings (one session), then the same bracket from each guess placed
    on the grid around where they ended (a second session)."""
    count = max(1, math.ceil(math.log2((HI - LO) / (seqchar.RESOLUTION_PS / 1000))))
    cell = (HI - LO) / 2 ** count
    folder = paths.run_dir("bisect_test", WORKER)
    full = run({"full": (LO, HI, None), "floor_full": (*FLOOR, None)}, folder / "full")
    on = full["full"]["hi"]                           # the passing end of the boundary's cell
    assert LO < BOUNDARY < on <= HI
    tags = {"exact": (LO, HI, on), "above": (LO, HI, on + cell), "below": (LO, HI, on - cell),
            "stale": (LO, HI, on + 7 * cell), "outside": (LO, HI, 9.0),
            "floor_guess": (*FLOOR, FLOOR[0] + (FLOOR[1] - FLOOR[0]) / 2 ** 9)}
    return {**full, **run(tags, folder / "guess")}, count


# Control variables keep 6 significant figures (ngspice's "$&" text), so two routes to
# one grid point agree within a few femtoseconds.
SAME_NS = 1e-5


def test_every_guess_ends_on_the_full_halvings_cell(results):
    r, _ = results
    full = r["full"]
    assert full["okhi"] == 1 and full["oklo"] == 0 and full["w"] == 0
    assert abs(full["hi"] - full["lo"]) <= seqchar.RESOLUTION_PS / 1000 * (1 + 1e-6)
    for tag in ("exact", "above", "below", "stale", "outside"):
        assert r[tag]["hi"] == pytest.approx(full["hi"], abs=SAME_NS), tag
        assert r[tag]["lo"] == pytest.approx(full["lo"], abs=SAME_NS), tag
        assert r[tag]["okhi"] == 1 and r[tag]["oklo"] == 0, tag


def test_runs_made_by_each_guess(results):
    """The ends (2) and the guessed cell (2); one cell off, its neighbour toward the
    boundary (a 5th); a stale guess its cell and one neighbour, then the halvings; a
    guess outside the bracket the halvings."""
    r, count = results
    assert (r["full"]["w"], r["full"]["runs"]) == (0, 2 + count)
    assert (r["exact"]["w"], r["exact"]["runs"]) == (1, 4)
    assert (r["above"]["w"], r["above"]["runs"]) == (2, 5)
    assert (r["below"]["w"], r["below"]["runs"]) == (2, 5)
    assert (r["stale"]["w"], r["stale"]["runs"]) == (0, 2 + 3 + count)
    assert (r["outside"]["w"], r["outside"]["runs"]) == (0, 2 + count)


def test_a_floor_ends_on_the_floor_cell(results):
    """Both ends pass (the bracket's floor): the halvings end on the cell at the failing
    end; the guess of that cell ends there in two runs after the ends."""
    r, _ = results
    full, guess = r["floor_full"], r["floor_guess"]
    assert full["oklo"] == 1 and guess["oklo"] == 1
    assert guess["hi"] == pytest.approx(full["hi"], abs=SAME_NS) and guess["lo"] == pytest.approx(full["lo"], abs=SAME_NS)
    assert guess["w"] == 1 and guess["runs"] == 4
