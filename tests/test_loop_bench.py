"""The loop bench's entry points: the main job's channel check, and the deck it writes.

    python3 -m pytest tests/test_loop_bench.py
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model.channels import NAMES, channel  # noqa: E402


def test_make_loop_refuses_unknown_channel(tmp_path):
    """`make loop CHANNEL=XX` stops with the valid names and runs no simulation."""
    res = subprocess.run(["make", "--no-print-directory", "loop", "CHANNEL=XX"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    out = res.stdout + res.stderr
    assert res.returncode != 0
    assert "unknown L-band channel 'XX'" in out
    assert all(name in out for name in NAMES)
    assert "signoff sim" not in res.stdout  # make stopped before the simulation's recipe line


def _fit_example():
    """A fit of the shape benches/loop.py's fit() returns (tt, band 14, as read by the oscillator's curve)."""
    vt = [0.30, 0.4525, 0.605, 0.7575, 0.91]
    return dict(band=14, preset=1, sel=(0, 1), icp=40, vt=vt,
                f_band=np.array([2.9316e9, 2.9396e9, 2.9476e9, 2.9555e9, 2.9633e9]), ladder=(0.425, 0.599, 0.773),
                t_fdiv=235e-12, c_vctrl=1.41e-12, kvco=52e6, f_target=2 * loop.F_REF * 10.2089)


def test_whole_deck_is_transistors_throughout(tmp_path):
    """The transistor run's deck: cells/lo_synth.sp, the MASH as its only d_cosim, nothing behavioural."""
    text = loop.whole_deck(tmp_path, "* header", tmp_path / "cells.spice", 1.2, channel("LK"), _fit_example(),
                           [0.5e-9], 20e-9, "x.raw", 30, 15e-9, ic={"vcp": 0.5})
    assert "cells/lo_synth.sp" in text and "benches/lib/mash_cosim.sp" in text
    assert "benches/behav" not in text and "d_osc" not in text and "d_cosim" not in text
    assert ".nodeset" in text and ".ic v(vcp)=0.50000" in text


def test_settle_deck_keeps_the_loop_blocks_in_transistors(tmp_path):
    """The settling run: detector, pump, filter, retime and bias as cells; oscillator and divider behavioural."""
    text = loop.settle_deck(tmp_path, "* header", tmp_path / "cells.spice", 1.2, channel("LK"), _fit_example(),
                            [0.5e-9], 1e-6, "x.raw")
    for inst, cell in (("xbias", "bias_beta"), ("xpfd", "pfd_sr"), ("xcp", "cp"), ("xlpf", "lpf"),
                       ("xret", "retime")):
        assert any(line.startswith(inst + " ") and line.split()[-1] == cell for line in text.splitlines())
    assert "d_osc" in text and "vco" not in [line.split()[-1] for line in text.splitlines() if line.startswith("x")]


def test_loop_transistor_count():
    cells = "\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in loop.LOOP_CELLS)
    n = loop.loop_transistors(cells)
    assert 0 < n <= 400, f"loop deck holds {n} transistors (at most 400)"


def test_lo_cycles_between_divider_edges():
    """The settling run counts the LO's cycles between the divider's edges: r_k cycles in cycle k."""
    t = np.linspace(0, 100e-9, 200001)
    ratios = [10, 11, 9, 12, 10, 10, 8, 14]
    f_ck = 1.47e9
    edges = np.cumsum([0.0] + [r / f_ck for r in ratios]) + 1e-9
    fdiv = np.zeros_like(t)
    ratio = np.full_like(t, ratios[0], dtype=float)
    for k, e in enumerate(edges[:-1]):
        fdiv[(t >= e) & (t < e + 2e-9)] = 1.2
        ratio[t >= e + 50e-12] = ratios[k]
    de, cyc = loop.lo_edges(t, fdiv, ratio, 1.2)
    assert np.allclose(np.diff(cyc), ratios[:len(de) - 1])
    mids, errs = loop.windows(de, cyc, 0, de[-1] + 1e-12, f_ck, width=de[-1] - de[0], hop=1)
    assert abs(errs[0]) < 5


def test_transistor_count_reads_comments_and_m():
    net = """
.subckt a x y
xm1 x y 0 0 sg13_lv_nmos w=1u l=0.13u m=8 $ one instance, m=8
xm2 x y 0 0 sg13_lv_pmos w=1u l=0.13u ; another
.ends
.subckt top p
xa1 p q a
xa2 q p a
.ends
"""
    assert loop.count_transistors(net, "top") == 4
