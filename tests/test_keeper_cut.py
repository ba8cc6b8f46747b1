"""Planted fault plat_2_keeper_cut: tests/patches/plat_2_keeper_cut.patch applied to a
scratch copy of pl_plat_2's stick source takes the keeper's drains off the storage node x
onto a net of their own; the copy is drawn by plgen, extracted and LVSed by the project's
own extract and lvs: LVS fails, and the retention bench (ss, a value written by one pulse,
P low, D toggling every margin.TOGGLE_NS for margin.RETENTION_US) loses a value the
library's cell keeps."""
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

import planted
from plankstack import extract, lvs, margin, pair, tools

PATCH = "plat_2_keeper_cut"


@dataclass
class KeeperCut:
    folder: Path
    summary: dict            # plgen's cell summary of the cut copy
    netlist: Path            # its R+C netlist
    lvs: object              # plankstack.lvs LvsResult


@pytest.fixture(scope="module")
def cut(cells_built, tmp_path_factory):
    """The patched copy of pl_plat_2 drawn, extracted and compared."""
    cell = pair.LATCH
    work = tmp_path_factory.mktemp("keeper_cut")
    src = planted.patched_copy(PATCH, [f"cells/{cell}"], work / "src")
    views = tools.draw_stick((src / "cells" / cell / f"{cell}.stk").read_text(), cell, work / "cells")
    ext = extract.extract(cell, mag=views / f"{cell}.mag", folder=work / "ext")
    res = lvs.lvs(cell, layout=ext.lvs, folder=work / "lvs")
    return KeeperCut(work, yaml.safe_load((views / f"{cell}.cell.yaml").read_text()), ext.pex, res)


def _devices(summary):
    return sorted((v["model"], v["g"], tuple(sorted((v["d"], v["s"])))) for v in summary["devices"])


def test_the_patch_moves_only_the_keepers_drains(cut, cells_built):
    """The patch changes pl_plat_2's stick source only; in the drawn copy the keeper (the
    devices gated by xb with a terminal on x in the library's cell) has that terminal on
    a net of its own, and every other device is as the library's."""
    assert planted.files_of(PATCH) == [f"cells/{pair.LATCH}/{pair.LATCH}.stk"]
    lib = tools.cell_summary(pair.LATCH)
    keeper = [v for v in lib["devices"] if v["g"] == "xb" and "x" in (v["d"], v["s"])]
    assert len(keeper) == 2, keeper
    others = [v for v in lib["devices"] if v not in keeper]
    cut_keeper = [v for v in cut.summary["devices"] if v["g"] == "xb" and "xk" in (v["d"], v["s"])]
    assert len(cut_keeper) == 2 and all("x" not in (v["d"], v["s"]) for v in cut_keeper), cut.summary["devices"]
    assert _devices({"devices": [v for v in cut.summary["devices"] if v not in cut_keeper]}) == \
        _devices({"devices": others})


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
