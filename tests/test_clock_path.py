"""The rule table's devices.clock_pmos (sky130_fd_pr__pfet_01v8) stands on the clock
path only (request: "pfet_01v8 only on the clock path"). plgen refuses a stick source
that puts one elsewhere (refusal goldens clock_pmos_off_clock_path and
clock_pmos_beside_hvt); this checks what was drawn: in every cell's extracted netlist,
every device of that model has its gate on the clock path, the cell's clock input pins
(pin NAME input clock) and every net a device gated from them drives through its
channel."""
import pytest
import yaml

from plankstack import lvs, paths, tools

CLOCK_PMOS = yaml.safe_load(paths.RULES.read_text())["devices"]["clock_pmos"]
LOGIC_PMOS = yaml.safe_load(paths.RULES.read_text())["devices"]["logic_pmos"]


@pytest.fixture(scope="module")
def extracted(cells_built):
    r = tools.run(["make", "-s", "ext"], paths.ROOT, None)
    assert r.returncode == 0, r.stdout + r.stderr
    return {c: (paths.BUILD / "ext" / c / f"{c}.lvs.spice").read_text() for c in tools.core_cells()}


def clock_pins(cell):
    return [p["name"] for p in tools.cell_summary(cell)["pins"] if p.get("clock")]


@pytest.mark.parametrize("cell", tools.core_cells())
def test_clock_pmos_stands_on_the_clock_path_only(extracted, cell):
    bad = lvs.clock_pmos_off_the_clock_path(extracted[cell], cell, clock_pins(cell), CLOCK_PMOS)
    assert bad == [], f"{cell}: {CLOCK_PMOS} off the clock path: {bad}"


def test_the_pulse_generator_is_the_clock_pmos_cell(extracted):
    """Positive control: the check sees the clock pmos where it stands (the pulse
    generator, every pfet of it) and nowhere else."""
    users = sorted(c for c, t in extracted.items() if CLOCK_PMOS + " " in t)
    assert users == ["pl_pgen_1"], users
    assert clock_pins("pl_pgen_1") == ["CLK"]


def test_a_logic_pfet_made_clock_pmos_is_caught(extracted):
    """Damage: pl_inv_4's hvt pfets renamed to the clock pmos (a cell with no clock)."""
    text = extracted["pl_inv_4"].replace(LOGIC_PMOS + " ", CLOCK_PMOS + " ")
    bad = lvs.clock_pmos_off_the_clock_path(text, "pl_inv_4", clock_pins("pl_inv_4"), CLOCK_PMOS)
    assert bad and all(g == "A" for _, g in bad), bad


def test_a_pulser_pfet_gated_off_the_clock_path_is_caught(extracted):
    """Damage: one of pl_pgen_1's pfets gated by a net the clock does not reach."""
    lines = extracted["pl_pgen_1"].splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("X") and CLOCK_PMOS + " " in l)
    tok = lines[k].split()
    tok[2] = "stray"
    lines[k] = " ".join(tok)
    bad = lvs.clock_pmos_off_the_clock_path("\n".join(lines), "pl_pgen_1", clock_pins("pl_pgen_1"), CLOCK_PMOS)
    assert bad == [(tok[0], "stray")], bad
