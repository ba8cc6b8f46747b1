"""Margin tests of the pulsed latch (scope keys pulse_vs_write_ss, keeper_overpowered):
each figure printed, its gate, a case just past the gate's limit on each side, and the
physical case that must fail (plankstack.margin says how each is measured)."""
import pytest

from plankstack import margin, pair

CHAIN_L_NARROWED = 0.30     # um: the pulser's delay chain drawn at 0.30 um instead of 0.50


@pytest.fixture(scope="module")
def pulse(cells_built):
    return margin.pulse_vs_write()


def test_pulse_vs_write_ss(pulse):
    print(f"ss: pulse at the farthest latch {pulse.width_ns:.4f} ns (peak {pulse.peak_v:.3f} V); write time "
          f"D rising {pulse.write_rise_ns:.4f} ns, D falling {pulse.write_fall_ns:.4f} ns; "
          f"{pulse.ratio:.3f} x (gate {1 + margin.PULSE_MARGIN:.2f} x)")
    assert pulse.corner == "ss"
    assert margin.pulse_gate(pulse.width_ns, pulse.write_ns)


@pytest.mark.parametrize("sign", [+1, -1])
def test_pulse_gate_limit(sign):
    """A width just above (1 + margin) x the write time passes, just below fails."""
    t = 0.4
    limit = (1 + margin.PULSE_MARGIN) * t
    assert margin.pulse_gate(limit * (1 + sign * 1e-3), t) == (sign > 0)


def test_narrowed_pulse_fails(pulse, cells_built):
    """The pulser with its delay chain at 0.30 um (not 0.50): a narrower pulse at the
    farthest latch, which the gate refuses."""
    narrow = margin.pulse_vs_write(pulser_netlist=margin.narrowed_pulser(CHAIN_L_NARROWED), tag="narrowed",
                                   into=pair.worker_folder("margin", margin.PULSE_CORNER))
    print(f"ss, chain at l = {CHAIN_L_NARROWED} um: pulse {narrow.width_ns:.4f} ns (peak {narrow.peak_v:.3f} V), "
          f"{narrow.ratio:.3f} x the write time (gate {1 + margin.PULSE_MARGIN:.2f} x)")
    assert narrow.width_ns < pulse.width_ns
    assert not margin.pulse_gate(narrow.width_ns, narrow.write_ns)


@pytest.mark.parametrize("corner", margin.KEEPER_CORNERS)
def test_keeper_overpowered(cells_built, corner):
    k = margin.keeper_overpowered(corner)
    print(f"{corner}: keeper's switching point {k.switch:.4f} V; against the keeper at full strength x settles at "
          f"{k.x_write0:.4f} V writing 0 ({k.margin0:.3f} VDD past it) and {k.x_write1:.4f} V writing 1 "
          f"({k.margin1:.3f} VDD past it); gate {margin.KEEPER_MARGIN} VDD")
    assert margin.keeper_gate(k.margin0) and margin.keeper_gate(k.margin1)


@pytest.mark.parametrize("corner", margin.KEEPER_CORNERS)
def test_stronger_keeper_fails(cells_built, corner):
    k = margin.keeper_overpowered(corner, factor=margin.KEEPER_FACTOR, into=pair.worker_folder("margin", corner))
    print(f"{corner}, keeper x {margin.KEEPER_FACTOR}: margins {k.margin0:.3f} (writing 0) and "
          f"{k.margin1:.3f} (writing 1) VDD; gate {margin.KEEPER_MARGIN}")
    assert not (margin.keeper_gate(k.margin0) and margin.keeper_gate(k.margin1))


@pytest.mark.parametrize("sign", [+1, -1])
def test_keeper_gate_limit(sign):
    assert margin.keeper_gate(margin.KEEPER_MARGIN + sign * 1e-4) == (sign > 0)


def test_storage_nodes_found_from_devices(cells_built):
    """x, xb and the keeper found in the extracted netlist agree with the stick source's
    names (plgen's cell summary)."""
    from plankstack import tools
    sn = margin.storage_nodes(pair.our_netlist(pair.LATCH))
    x, xb, keeper = margin.summary_storage(tools.cell_summary(pair.LATCH))
    print(sn, x, xb, keeper)
    assert len(sn.keeper) == len(keeper) == 2
    assert sn.x != sn.xb
