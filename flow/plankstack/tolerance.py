"""The comparison functions of the Liberty checks, with the tolerances of
flow/signoff/corners.yaml (`tolerances:`, equal to the spec's signoff.yaml):

  committed_vs_regenerated_liberty: relative 0.01, absolute_ps 0.5
  arc_resimulation:                 relative 0.05, absolute_ps 2.0

A figure passes when |measured - reference| <= allowance, where the allowance is
  time (ns):                            max(relative x |reference|, absolute_ps / 1000)
  energy (pJ), capacitance (pF),
  leakage (nW):                         relative x |reference|
The absolute floor is stated in picoseconds by the spec, so it applies to times only;
every other kind of figure is held to the relative part alone.
"""
from dataclasses import dataclass

import yaml

from . import paths

KINDS = ("time", "energy", "capacitance", "leakage")
NS_PER_PS = 1e-3


_TOLERANCES = {}


def tolerances():
    """corners.yaml's tolerances (a fresh copy each call), parsed once per content of the
    file: the checks ask for a tolerance per figure they judge, and a damage test judges
    thousands (the file is still read each time, so an edit is seen at once)."""
    import copy
    text = (paths.SIGNOFF / "corners.yaml").read_bytes()
    if text not in _TOLERANCES:
        _TOLERANCES.clear()
        _TOLERANCES[text] = yaml.safe_load(text)["tolerances"]
    return copy.deepcopy(_TOLERANCES[text])


def tolerance(name):
    """One named tolerance: {'relative': r, 'absolute_ps': a}."""
    t = tolerances()[name]
    return {"relative": float(t["relative"]), "absolute_ps": float(t["absolute_ps"])}


def allowance(reference, kind, tol):
    """Largest |measured - reference| that passes, in the figure's own unit (ns for time)."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind of figure {kind!r}; one of {KINDS}")
    rel = tol["relative"] * abs(reference)
    if kind == "time":
        return max(rel, tol["absolute_ps"] * NS_PER_PS)
    return rel


def within(measured, reference, kind, tol):
    return abs(measured - reference) <= allowance(reference, kind, tol)


@dataclass
class Miss:
    what: str
    measured: float
    reference: float
    allowed: float
    kind: str

    def __str__(self):
        unit = {"time": "ns", "energy": "pJ", "capacitance": "pF", "leakage": "nW"}[self.kind]
        return (f"{self.what}: {self.measured:.6g} vs {self.reference:.6g} {unit} "
                f"(|diff| {abs(self.measured - self.reference):.3g} > {self.allowed:.3g})")


def compare(what, measured, reference, kind, tol):
    """None when within tolerance, else a Miss saying by how much."""
    if within(measured, reference, kind, tol):
        return None
    return Miss(what, measured, reference, allowance(reference, kind, tol), kind)


def committed_vs_regenerated(what, committed, regenerated, kind):
    """The committed Liberty figure against the regenerated one (reference)."""
    return compare(what, committed, regenerated, kind, tolerance("committed_vs_regenerated_liberty"))


def arc_resimulation(what, simulated, table, kind):
    """An independent re-simulation against the (interpolated) Liberty figure."""
    return compare(what, simulated, table, kind, tolerance("arc_resimulation"))
