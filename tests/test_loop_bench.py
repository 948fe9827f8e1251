"""The loop bench's entry points: the main job's channel check, and the deck it writes.

    python3 -m pytest tests/test_loop_bench.py
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model.channels import NAMES  # noqa: E402


def test_make_loop_refuses_unknown_channel(tmp_path):
    """`make loop CHANNEL=XX` stops with the valid names and runs no simulation."""
    res = subprocess.run(["make", "--no-print-directory", "loop", "CHANNEL=XX"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    out = res.stdout + res.stderr
    assert res.returncode != 0
    assert "unknown L-band channel 'XX'" in out
    assert all(name in out for name in NAMES)
    assert "signoff sim" not in res.stdout  # make stopped before the simulation's recipe line


def test_loop_deck_is_transistors_throughout(tmp_path, monkeypatch):
    """Without --behav the loop deck includes no behavioural stand-in; the MASH is its only d_cosim."""
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(var, raising=False)
    args = type("Args", (), dict(channel="LK", behav="", stop=loop.T_STOP, ppc=loop.POINTS_PER_CYCLE,
                                 cells=["bias_beta", "pfd_sr", "cp", "lpf", "vco", "div2_cml", "lo_buf",
                                        "cml2cmos", "tspc23", "mmd_ext", "retime"]))()
    deck, chan, cells = loop.build_deck(args, tmp_path, "tt", 1.2)
    text = deck.read_text()
    assert "benches/behav" not in text
    assert text.count("d_cosim") == 0 and "mash_cosim.sp" in text
    assert (tmp_path / "mash.vvp").exists()
    assert chan.name == "LK"
    n = loop.loop_transistors(cells)
    assert 0 < n <= 400, f"loop deck holds {n} transistors (at most 400)"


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
