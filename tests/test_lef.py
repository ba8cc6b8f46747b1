"""Sign-off 2e: LEF checks (plankstack.lefcheck) on every cell of the library (found in
cells/*/), on the regenerated LEF and on the committed one:
  (i)   the committed cells/<cell>/<cell>.lef equals the regenerated
        build/cells/<cell>/<cell>.lef byte for byte (a diff is printed on failure);
  (ii)  SIZE is a whole number of site steps, 0.46 um columns by 5.44 um rows
        (both from rules/sky130_slice.yaml);
  (iii) every pin PORT rect lies entirely on layout shapes of that pin's net on its
        layer (li1/met1/nwell from Magic's GDS of the cell with KLayout nets;
        pwell from the .mag);
  (iv)  OBS covers every li1/met1 shape that is not inside a pin of its own net.
Damage on copies of the LEF: a pin rect moved off its shape (by 0.5 um, to an
empty spot, by one 5 nm grid step past the shape's edge, onto another net's shape)
fails (iii); a pin rect shrunk but still on its shape passes (iii) (and leaves li1
outside pin and OBS, which (iv) then reports); an OBS rect removed fails (iv); a
committed copy one character off fails (i); SIZE one grid step off fails (ii); a
committed LEF with its pin moved off its shape fails (iii) on the committed LEF even
when the regenerated one is clean.
"""
import os
import re

import pytest

from plankstack import lefcheck, paths, tools

CELLS = tools.cells()
# The damaged copies are of one cell, whose coordinates (an empty spot, net Y's shape)
# they name; every cell of the library gets the checks themselves.
DAMAGED = "pl_inv_4"
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
GRID = lefcheck.slice_steps()[0]   # the rule table's manufacturing grid


def work(name):
    return paths.run_dir("lefcheck_test", f"{WORKER}/{name}")


@pytest.fixture(scope="module")
def reports(cells_built):
    # the library's own check: what `make lefcheck` found in build/lefcheck/<cell>, kept
    # while every input is byte-identical (plankstack.runcache), else checked again
    return {c: lefcheck.check(c) for c in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_checks_pass(reports, cell):
    rep = reports[cell]
    assert set(rep.failures) == {"identical"} | set(lefcheck.LEF_CHECKS) | {
        f"committed_{k}" for k in lefcheck.LEF_CHECKS}
    assert rep.ok, rep.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_and_rail_pin_checked(cells_built, cell):
    """The pins the check walks are the cell's (its cell summary's): each has at least
    one PORT rect."""
    macro = lefcheck.parse_lef((cells_built / cell / f"{cell}.lef").read_text())[cell]
    assert sorted(macro.pins) == sorted(p["name"] for p in tools.cell_summary(cell)["pins"])
    assert all(macro.pins[p] for p in macro.pins)
    assert {l for p in macro.pins.values() for l, _ in p} <= {"li1", "met1", "nwell", "pwell"}


# ------------------------------------------------------------------ damaged copies
def edit_pin_rect(lef_text, pin, edit):
    """Copy of the LEF with the first RECT of pin's PORT replaced by edit(x1, y1, x2, y2)."""
    lines, inside, done = lef_text.splitlines(), False, False
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == ["PIN", pin]:
            inside = True
        elif tok[:2] == ["END", pin]:
            inside = False
        elif inside and not done and tok and tok[0] == "RECT":
            new = edit(*(float(v) for v in tok[1:5]))
            lines[i] = re.sub(r"RECT .*;", "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;", line)
            done = True
    assert done, f"no RECT in PIN {pin}"
    return "\n".join(lines) + "\n"


def check_copy(cells_built, text, name, cell=DAMAGED):
    folder = work(name)
    lef = folder / f"{cell}.lef"
    lef.write_text(text)
    return lefcheck.check(cell, lef=lef, mag=cells_built / cell / f"{cell}.mag", folder=folder)


@pytest.fixture(scope="module")
def inv_lef(cells_built):
    return (cells_built / DAMAGED / f"{DAMAGED}.lef").read_text()


@pytest.mark.parametrize("name,edit", [
    ("shift_0p5", lambda x1, y1, x2, y2: (x1, y1 + 0.5, x2, y2 + 0.5)),
    ("empty_spot", lambda x1, y1, x2, y2: (1.60, 2.30, 1.77, 2.63)),
    ("one_step_up", lambda x1, y1, x2, y2: (x1, y1 + GRID, x2, y2 + GRID)),
    ("one_step_left", lambda x1, y1, x2, y2: (x1 - GRID, y1, x2 - GRID, y2)),
    ("onto_net_Y", lambda x1, y1, x2, y2: (0.835, 2.30, 1.005, 2.63)),
])
def test_pin_moved_off_its_shape_fails(cells_built, inv_lef, name, edit):
    rep = check_copy(cells_built, edit_pin_rect(inv_lef, "A", edit), name)
    assert rep.failures["pins_on_shapes"], rep.summary()
    assert any(m.startswith("pin A ") for m in rep.failures["pins_on_shapes"])
    assert rep.failures["identical"]      # and it no longer equals the committed LEF


def test_rail_pin_moved_fails(cells_built, inv_lef):
    rep = check_copy(cells_built, edit_pin_rect(inv_lef, "VPWR", lambda x1, y1, x2, y2:
                                                (x1, y1 - 0.5, x2, y2 - 0.5)), "vpwr_down")
    assert any(m.startswith("pin VPWR ") for m in rep.failures["pins_on_shapes"]), rep.summary()


def test_pin_shrunk_on_its_shape_passes(cells_built, inv_lef):
    """Just inside: one grid step in from every edge is still on A's shape."""
    rep = check_copy(cells_built, edit_pin_rect(inv_lef, "A", lambda x1, y1, x2, y2:
                                                (x1 + GRID, y1 + GRID, x2 - GRID, y2 - GRID)),
                     "shrunk")
    assert rep.failures["pins_on_shapes"] == [], rep.summary()
    assert rep.failures["obs_covers"], "the uncovered li1 rim of A is not reported"


def test_obs_rect_removed_fails(cells_built, inv_lef):
    lines = inv_lef.splitlines()
    start = lines.index("  OBS")
    idx = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == ["RECT"])
    text = "\n".join(lines[:idx] + lines[idx + 1:]) + "\n"
    rep = check_copy(cells_built, text, "obs_removed")
    assert rep.failures["obs_covers"] and rep.failures["pins_on_shapes"] == [], rep.summary()


def test_committed_copy_one_character_off_fails(cells_built, inv_lef):
    folder = work("committed")
    committed = folder / f"{DAMAGED}.lef"
    size = re.search(r"SIZE (\S+) BY (\S+) ;", inv_lef)
    off = f"{float(size.group(1)) + GRID:.3f}"
    committed.write_text(inv_lef.replace(f"SIZE {size.group(1)}", f"SIZE {off}", 1))
    bad = lefcheck.check_identical(committed, cells_built / DAMAGED / f"{DAMAGED}.lef")
    assert len(bad) == 1 and f"-  SIZE {off} BY {size.group(2)} ;" in bad[0] and f"+  SIZE {size.group(1)}" in bad[0]
    assert lefcheck.check_identical(folder / "missing.lef", committed)


def test_committed_pin_moved_off_its_shape_fails_on_the_committed_lef(cells_built, inv_lef):
    """(iii) runs on the committed LEF as well: a committed copy with pin A moved off its
    shape fails it there, while the regenerated LEF passes."""
    folder = work("committed_pin")
    committed = folder / f"{DAMAGED}.lef"
    committed.write_text(edit_pin_rect(inv_lef, "A", lambda x1, y1, x2, y2: (x1, y1 + 0.5, x2, y2 + 0.5)))
    rep = lefcheck.check(DAMAGED, committed=committed, folder=folder)
    assert rep.failures["pins_on_shapes"] == [], rep.summary()
    assert any(m.startswith("pin A ") for m in rep.failures["committed_pins_on_shapes"]), rep.summary()
    assert rep.failures["identical"] and not rep.ok


def test_committed_lef_checks_run_on_the_committed_file(cells_built, inv_lef):
    """SIZE and OBS of the committed LEF are checked too: a committed copy one grid step
    too wide fails committed_size, and one without an OBS rect fails committed_obs_covers."""
    folder = work("committed_size")
    size = re.search(r"SIZE (\S+) BY", inv_lef).group(1)
    committed = folder / f"{DAMAGED}.lef"
    committed.write_text(inv_lef.replace(f"SIZE {size}", f"SIZE {float(size) + GRID:.3f}", 1))
    rep = lefcheck.check(DAMAGED, committed=committed, folder=folder)
    assert rep.failures["committed_size"] and rep.failures["size"] == [], rep.summary()
    lines = inv_lef.splitlines()
    start = lines.index("  OBS")
    idx = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == ["RECT"])
    committed.write_text("\n".join(lines[:idx] + lines[idx + 1:]) + "\n")
    rep = lefcheck.check(DAMAGED, committed=committed, folder=folder)
    assert rep.failures["committed_obs_covers"] and rep.failures["obs_covers"] == [], rep.summary()


# (columns, rows, grid steps added to the width, to the height, extra um) -> on the site grid?
SIZE_CASES = [
    ((4, 1, 0, 0, 0.0), True),
    ((1, 1, 0, 0, 0.0), True),
    ((2, 2, 0, 0, 0.0), True),       # two rows is a whole number of steps too
    ((4, 1, +1, 0, 0.0), False),     # one grid step too wide
    ((4, 1, -1, 0, 0.0), False),     # one grid step too narrow
    ((4, 1, 0, +1, 0.0), False),     # one grid step too tall
    ((4, 1, 0, -1, 0.0), False),     # one grid step too short
    ((0, 1, 0, 0, 0.0), False),
    ((4, 1, 0, 0, 0.0001), False),   # off the manufacturing grid
]


@pytest.mark.parametrize("case,ok", SIZE_CASES)
def test_size_on_site_grid(case, ok):
    """Cases built from the rule table's grid, column and pitch (never typed here)."""
    grid, column, pitch, site = lefcheck.slice_steps()
    cols, rows, dw, dh, extra = case
    size = (f"{cols * column + dw * grid + extra:.4f}".rstrip("0"), f"{rows * pitch + dh * grid:.3f}")
    assert (lefcheck.check_size(size, grid, column, pitch) == []) is ok


def test_parse_lef_reads_pins_obs_and_size():
    text = """MACRO m
  SIZE 0.920 BY 5.440 ;
  SITE plsite ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.1 0.2 0.3 0.4 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 0 0 1 1 ;
  END
END m
"""
    m = lefcheck.parse_lef(text)["m"]
    assert m.size == ("0.920", "5.440") and m.site == "plsite"
    assert m.pins == {"A": [("li1", (0.1, 0.2, 0.3, 0.4))]}
    assert m.obs == [("met1", (0.0, 0.0, 1.0, 1.0))]


@pytest.mark.parametrize("damage", ["missing", "empty", "truncated", "rect_not_numbers", "no_macro"])
def test_committed_lef_removed_or_garbled_fails(cells_built, inv_lef, damage):
    """The committed LEF missing, empty, cut off half way, with a RECT that is not four
    numbers, or naming another macro: the check fails (or stops), never passes."""
    folder = work(f"committed_{damage}")
    committed = folder / f"{DAMAGED}.lef"
    committed.unlink(missing_ok=True)
    if damage != "missing":
        committed.write_text({"empty": "",
                              "truncated": inv_lef[:len(inv_lef) // 2],
                              "rect_not_numbers": re.sub(r"RECT [-0-9.]+ ", "RECT x ", inv_lef, count=1),
                              "no_macro": inv_lef.replace(f"MACRO {DAMAGED}", "MACRO pl_other_1")
                                                 .replace(f"END {DAMAGED}", "END pl_other_1")}[damage])
    try:
        rep = lefcheck.check(DAMAGED, committed=committed, folder=folder)
    except (ValueError, IndexError) as e:
        assert damage == "rect_not_numbers", e
        return
    assert not rep.ok, rep.summary()
    assert rep.failures["identical"], rep.summary()
    if damage in ("missing", "empty", "no_macro"):
        assert rep.failures["committed_size"], rep.summary()
