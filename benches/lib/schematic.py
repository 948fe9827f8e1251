"""Values read from the schematics under cells/, which LVS holds the drawn blocks to.

The extracted netlist of a drawn block is flat and its devices are renumbered, so a bench that needs a
designed value (a capacitor's plate area) reads the block's schematic, not $SIGNOFF_NETLIST."""

import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[2] / "cells"
CMIM_F_PER_UM2 = 1.5e-15


def cap_cmim(subckt, inst):
    """Nominal capacitance (F) of cap_cmim instance `inst` of cells/{subckt}.sp, m units included."""
    text = (CELLS / f"{subckt}.sp").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends", text)
    line = re.search(rf"(?im)^{inst}\s.*cap_cmim.*$", body.group(0)) if body else None
    if not line:
        raise ValueError(f"no cap_cmim {inst} in cells/{subckt}.sp")
    s = line.group(0).split("$")[0]
    w = float(re.search(r"\bw=([\d.]+)u", s).group(1))
    ll = float(re.search(r"\bl=([\d.]+)u", s).group(1))
    m = re.search(r"\bm=(\d+)", s)
    return CMIM_F_PER_UM2 * w * ll * (int(m.group(1)) if m else 1)


def rppd_squares(subckt, inst):
    """Squares (l / w) of rppd instance `inst` of cells/{subckt}.sp."""
    text = (CELLS / f"{subckt}.sp").read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\s.*?^\.ends", text)
    line = re.search(rf"(?im)^{inst}\s.*rppd.*$", body.group(0)) if body else None
    if not line:
        raise ValueError(f"no rppd {inst} in cells/{subckt}.sp")
    s = line.group(0).split("$")[0]
    if re.search(r"\bm=", s):
        raise ValueError(f"rppd {inst} of cells/{subckt}.sp has m: squares are not its resistance")
    return float(re.search(r"\bl=([\d.]+)u", s).group(1)) / float(re.search(r"\bw=([\d.]+)u", s).group(1))
