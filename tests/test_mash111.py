"""MASH 1-1-1: the twin and channel table (plain pytest), and the RTL against the twin (cocotb, Icarus).

    python3 -m pytest tests/test_mash111.py
"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cocotb")]     # seen by the runner's PYTHONPATH

from model import mash111 as twin                      # noqa: E402
from model.channels import CHANNELS, NAMES, channel    # noqa: E402


# ---- the twin ------------------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [-1, twin.FRAC_MAX + 1, 1 << 24, 0.2, "LK"])
def test_twin_refuses_fraction(bad):
    with pytest.raises(ValueError, match="fraction"):
        twin.mash_words(bad, 10)


def test_twin_range_and_mean():
    ch = channel("LK")
    y = twin.mash_y(ch.frac, 20000)
    assert y.min() == -3 and y.max() == 4
    # sum of y over M cycles = M (F + 1/2) / 2^24 + boundary terms bounded by 4
    err = y.sum() - y.size * (ch.frac + 0.5) / 2**24
    assert abs(err) < 4


def test_twin_edges():
    assert twin.mash_y(0, 1000).min() >= -3
    assert twin.mash_y(twin.FRAC_MAX, 1000).max() <= 4
    assert np.all(twin.mash_words(123, 50, nint=12, frac_en=False) == 12)
    with pytest.raises(ValueError):
        twin.mash_words(123, 50, nint=11)


# ---- the channel table -----------------------------------------------------------------------------

def test_channel_table():
    assert NAMES[0] == "LA" and NAMES[-1] == "LW" and len(CHANNELS) == 23
    lk = channel("lk")
    assert lk.f_lo == pytest.approx(1470.080e6) and lk.nint == 10
    assert lk.frac == round((1470.080 / 144 - 10) * 2**24) == 3504574
    for ch in CHANNELS:
        assert 0.0899 <= ch.frac / 2**24 <= 0.352      # architecture: 0.090 to 0.352
        assert abs(ch.n_programmed - ch.n) * 144e6 <= 144e6 / 2**25   # within half an LSB, 4.3 Hz


def test_channel_unknown_name():
    with pytest.raises(KeyError, match="LA, LB.*LW"):
        channel("LX")


# ---- the RTL against the twin ------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog (iverilog)")
def test_mash111_rtl(tmp_path):
    """All cocotb tests in tests/cocotb/test_mash111_cocotb.py; fails if any of them fails."""
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "mash111.sv", ROOT / "tests" / "cocotb" / "mash111_tb.sv"],
        hdl_toplevel="mash111_tb",
        build_dir=tmp_path,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        test_module="test_mash111_cocotb",
        hdl_toplevel="mash111_tb",
        build_dir=tmp_path,
        test_dir=tmp_path,
        seed=1,
    )
    n_tests, n_failed = get_results(results)
    assert n_tests == 4 and n_failed == 0, f"cocotb: {n_failed} of {n_tests} tests failed"


# ---- the RTL through d_cosim in ngspice ----------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("iverilog") is None,
                    reason="needs ngspice (with d_cosim, ivlng) and Icarus Verilog")
def test_mash_cosim_deck(tmp_path):
    """benches/design/mash_cosim.sp as signoff runs it ($ROOT replaced, vdd given): the mean of the 2000 words
    that ngspice saw equals the twin's 2000-word mean, so the deck ran the RTL cycle for cycle."""
    import re
    import subprocess

    deck = (ROOT / "benches" / "design" / "mash_cosim.sp").read_text().replace("$ROOT", str(ROOT))
    title, rest = deck.split("\n", 1)
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd=1.2\n{rest}")
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    fig = {m[1]: float(m[2]) for m in re.finditer(r"^(mash_\w+) = (\S+)$", out.stdout, re.M)}
    assert out.returncode == 0 and len(fig) == 4, out.stdout[-2000:] + out.stderr[-2000:]
    ch = channel("LK")
    words = twin.mash_words(ch.frac, 2000)
    assert fig["mash_mean_ratio"] == pytest.approx(words.mean(), abs=1e-9)
    assert fig["mash_mean_err"] == pytest.approx(words.mean() - ch.n_programmed, abs=1e-9)
    assert (fig["mash_word_min"], fig["mash_word_max"]) == (words.min(), words.max())
