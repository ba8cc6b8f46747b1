"""reports/liberty_changes.md, the note of what changed in the committed Liberty when the
time steps changed (plankstack.libchanges): regenerated from the files at its revision
and the files now in cells/, it is the committed text, naming the run that made it; its
largest change of an entry type is the largest, in whichever order the figures come."""
import re

import pytest

from plankstack import libchanges as LC
from plankstack import liberty as L

REV = re.search(r"^# What changed in the committed Liberty since (\S+)$", LC.REPORT.read_text(), re.M).group(1)


def test_committed_note_is_the_regenerated_one():
    assert LC.render(REV) == LC.REPORT.read_text()


def test_note_names_its_run():
    text = LC.REPORT.read_text()
    assert f"`python3 -m plankstack.libchanges {REV} --write`" in text
    assert re.search(r"sha256 of them all, in name order: [0-9a-f]{16}\)", text)


def _lib(values):
    """A Liberty text: cell c, pin Y, one timing group with a 1 x len(values) cell_rise."""
    top = L.Group("library", [L.quote("t")])
    pin = top.add(L.Group("cell", [L.quote("c")])).add(L.Group("pin", [L.quote("Y")]))
    tm = pin.add(L.Group("timing", []))
    tm.add(L.Attr("related_pin", L.quote("A")))
    g = tm.add(L.Group("cell_rise", [L.quote("t")]))
    g.add(L.Complex("index_1", [L.num_list([0.01])]))
    g.add(L.Complex("index_2", [L.num_list([0.001 * (k + 1) for k in range(len(values))])]))
    g.add(L.Complex("values", [L.num_list(values)]))
    return L.write(top)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_largest_change_is_found_in_either_order(order):
    """Two points changed by 1 % and by 3 %: the 3 % one is reported, wherever it is."""
    old = [0.1, 0.2]
    new = [0.101, 0.206] if order == "small_first" else [0.103, 0.202]
    where = "0.002 pF" if order == "small_first" else "0.001 pF"
    ch = LC.cell_changes({"tt": _lib(old)}, {"tt": _lib(new)})
    rel, _, at, x, y = ch["cell_rise"]
    assert rel == pytest.approx(0.03) and at.endswith(where), (rel, at)


def test_a_new_or_gone_corner_is_named():
    ch = LC.cell_changes({"tt": _lib([0.1])}, {"ss": _lib([0.1])})
    assert sorted(ch["file"]) == ["ss: new", "tt: gone"]
