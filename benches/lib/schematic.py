"""Values read from the schematics under cells/, which LVS holds the drawn blocks to.

The extracted netlist of a drawn block is flat and its devices are renumbered, so a bench that needs a
designed value (a capacitor's plate area) reads the block's schematic, not $SIGNOFF_NETLIST."""

import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"
CMIM_F_PER_UM2 = 1.5e-15


def _instance(subckt, inst, device):
    """The line of `device` instance `inst` in cells/{subckt}.sp's subcircuit, its comment cut."""
    text = (CELLS / f"{subckt}.sp").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends", text)
    line = re.search(rf"(?im)^{inst}\s.*{device}.*$", body.group(0)) if body else None
    if not line:
        raise ValueError(f"no {device} {inst} in cells/{subckt}.sp")
    return line.group(0).split("$")[0]


def _um(s, key):
    return float(re.search(rf"\b{key}=([\d.]+)u", s).group(1))


def cap_cmim(subckt, inst):
    """Nominal capacitance (F) of cap_cmim instance `inst` of cells/{subckt}.sp, m units included."""
    s = _instance(subckt, inst, "cap_cmim")
    m = re.search(r"\bm=(\d+)", s)
    return CMIM_F_PER_UM2 * _um(s, "w") * _um(s, "l") * (int(m.group(1)) if m else 1)


def rppd_squares(subckt, inst):
    """Squares (l / w) of rppd instance `inst` of cells/{subckt}.sp."""
    s = _instance(subckt, inst, "rppd")
    if re.search(r"\bm=", s):
        raise ValueError(f"rppd {inst} of cells/{subckt}.sp has m: squares are not its resistance")
    return _um(s, "l") / _um(s, "w")
