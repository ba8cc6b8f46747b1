"""The one kit plankstack knows. Every entry point calls require() first.

Any other kit (or none) stops with a message containing 'nokit'."""
import os
import sys
from pathlib import Path

from . import paths

KNOWN_KIT = "sky130A"


def _rule_table_kit():
    import yaml
    with open(paths.RULES) as f:
        return yaml.safe_load(f)["kit"]


def check():
    """Return (pdk_root, kit) or raise SystemExit with a 'nokit' message."""
    root = os.environ.get("PDK_ROOT", "")
    kit = os.environ.get("PDK", KNOWN_KIT)
    if kit != KNOWN_KIT or _rule_table_kit() != KNOWN_KIT:
        raise SystemExit(f"nokit: kit '{kit}' is not {KNOWN_KIT}; plankstack knows only {KNOWN_KIT}")
    if not root:
        raise SystemExit("nokit: PDK_ROOT is not set")
    tech = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.tech"
    if not tech.is_file():
        raise SystemExit(f"nokit: no {kit} under PDK_ROOT ({tech.name} missing)")
    return Path(root), kit


def require():
    return check()


def kit_dir():
    root, kit = check()
    return root / kit


def magicrc():
    return kit_dir() / "libs.tech" / "magic" / "sky130A.magicrc"


def netgen_setup():
    return kit_dir() / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def klayout_deck():
    return kit_dir() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


def spice_lib():
    return kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


def hd_dir():
    return kit_dir() / "libs.ref" / "sky130_fd_sc_hd"


def hd_liberty(libcorner):
    """The kit's hd Liberty of a corner, by its name (tt_025C_1v80, ...)."""
    return hd_dir() / "lib" / f"sky130_fd_sc_hd__{libcorner}.lib"


def hd_spice():
    """The kit's SPICE of every hd cell."""
    return hd_dir() / "spice" / "sky130_fd_sc_hd.spice"


if __name__ == "__main__":
    r, k = check()
    print(f"kit {k}")
    sys.exit(0)
