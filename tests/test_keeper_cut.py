"""Planted fault plat_2_keeper_cut: a copy of pl_plat_2 whose keeper's feedback node (the
keeper's drains, on x) is cut from x, made from the stick source and drawn by plgen into
a temporary folder, extracted and LVSed by the project's own extract and lvs: LVS fails,
and the retention bench (ss, a value written by one pulse, P low, D toggling every
margin.TOGGLE_NS for margin.RETENTION_US) loses a value the intact cell keeps."""
import pytest

from plankstack import margin, pair


@pytest.fixture(scope="module")
def cut(cells_built, tmp_path_factory):
    return margin.keeper_cut(tmp_path_factory.mktemp("keeper_cut"))


def test_keeper_cut_source(cut):
    """Only the keeper's drains moved: two anchors (its n and p strips), now on their own net."""
    print(cut.moved)
    assert sorted(a[0] for a in cut.moved) == ["n", "p"]
    assert "xk" in cut.stick


def test_keeper_cut_fails_lvs(cut):
    print(cut.lvs.summary())
    assert not cut.lvs.match
    assert all(v.result == "Netlists do not match." for v in cut.lvs.netgen)


def test_keeper_cut_loses_the_value(cut):
    r = margin.retention({"intact": pair.our_netlist(pair.LATCH), "cut": cut.netlist},
                         into=pair.worker_folder("margin", "keeper_cut"))
    for tag, per in r.items():
        for value, ret in per.items():
            print(f"{tag}: {value} written, held {margin.RETENTION_US / 1e3:g} ms at {margin.RETENTION_CORNER} "
                  f"with D toggling every {margin.TOGGLE_NS / 1e3:g} us: Q worst {ret.extreme:.4f} V, "
                  f"end {ret.end:.4f} V: {'kept' if ret.kept else 'LOST'}")
    assert all(ret.kept for ret in r["intact"].values())
    assert not all(ret.kept for ret in r["cut"].values())
