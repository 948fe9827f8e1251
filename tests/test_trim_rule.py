"""The trim (DR3) as the logic computes it (rtl/lowin.sv, rtl/trim.sv) against the model's rule (model/linear.py),
and the bandwidth rows on the three corners' measured blocks.

    python3 -m pytest tests/test_trim_rule.py

- lowin's lambda count equals model/linear.py's lam_count bit for bit (Icarus, tests/cocotb/lowin_tb.sv);
- trim's single (inner: vlo and vhi; outer: vmid and one end) and its fill give the code of rule_code from
  their own counts, and each count lies within 0.3 of a count of its frequency's (tests/cocotb/trim_tb.sv);
- the rule's choice of chord (outer quarters) and the sequencer's reading of it;
- model.rows' bandwidth and phase margin over every band after trim within the rows at tt, ss_hot and ff_cold
  (tests/cases/blocks_*.json), no code saturating.
A missing tool fails these tests (no skip).
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear                           # noqa: E402
from model.blocks import Blocks                    # noqa: E402
from model.core import Core                        # noqa: E402

F_REF = 144e6


def build(tmp_path, top, files):
    vvp = tmp_path / f"{top}.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *[str(ROOT / f) for f in files]],
                       capture_output=True, text=True)
    assert c.returncode == 0, c.stderr[-2000:]
    return vvp


def run(vvp, **args):
    r = subprocess.run(["vvp", "-n", str(vvp), *[f"+{k}={v}" for k, v in args.items()]], capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout[-1000:] + r.stderr[-1000:]
    return {m[1] + (f" {m[2]}" if m[2] else ""): int(m[3])
            for m in re.finditer(r"(?m)^(\w+)(?: (\d+))? (\d+)$", r.stdout)}


@pytest.fixture(scope="module")
def lowin_vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lowin"), "lowin",
                 ["rtl/lo_ctrl_pkg.sv", "rtl/lowin.sv", "tests/cocotb/lowin_tb.sv"])


@pytest.fixture(scope="module")
def trim_vvp(tmp_path_factory):
    return build(tmp_path_factory.mktemp("trim"), "trim",
                 ["rtl/lo_ctrl_pkg.sv", "rtl/lowin.sv", "rtl/trim.sv", "tests/cocotb/trim_tb.sv"])


@pytest.mark.parametrize("r, theta, k", [(10.2137, 0.0, 8), (10.2137, 0.37, 8), (9.8731, 0.9, 7),
                                         (11.0913, 0.5, 9), (10.0004, 0.2, 8), (10.4419, 0.0, 6)])
def test_lowin_lambda_as_model(lowin_vvp, r, theta, k):
    got = run(lowin_vvp, r=r, theta=theta, k=k)
    assert got["lam"] == linear.lam_count(2 * F_REF * r, k, theta)
    assert got["count"] == int(np.floor(r * 2 ** k + theta) - np.floor(theta))


def test_lambda_reads_near_its_frequency():
    """Away from the LO frequencies near a multiple of f_ref / q (q = 1..4), a lambda count over 2^8 periods
    reads within 0.15 of a count of its frequency's whatever the start phase; near 1440 MHz it does not."""
    for r in np.linspace(10.07, 10.18, 12):
        mean, lo, hi = linear.lam_reading(2 * F_REF * r, 8)
        exact = r * 2 ** 8 * 16
        assert abs(lo - exact) <= 0.15 * 16 and abs(hi - exact) <= 0.15 * 16, r
    mean, lo, hi = linear.lam_reading(2 * F_REF * 10.0005, 8)
    assert hi - lo > 16


@pytest.mark.parametrize("outer, side_hi", [(0, 0), (1, 1), (1, 0)])
def test_trim_single_as_rule(trim_vvp, outer, side_hi):
    r = dict(r_lo=10.1031, r_mid=10.1687, r_hi=10.2219)
    got = run(trim_vvp, **r, theta=0.41, outer=outer, side_hi=side_hi, krt=8, trim_k=6258)
    lv = ("r_mid", "r_hi" if side_hi else "r_lo") if outer else ("r_lo", "r_hi")
    for c, name in zip(("c1", "c2"), lv):
        assert abs(got[c] - r[name] * 2 ** 8 * 16) <= 0.3 * 16, (c, got[c])
    d = abs(got["c2"] - got["c1"]) * (2 if outer else 1)
    code, sat = linear.rule_code(d, 8, 6258)
    assert got["code"] == code + 128 * sat and not sat
    # two windows of 2^8 with their settling (inner 16 + 16, outer 8 + 16), the 8-period division, a few more
    assert got["periods"] <= 2 * 256 + 16 + (8 if outer else 16) + 8 + 8


def test_trim_fill_and_range(trim_vvp):
    r = dict(r_lo=10.1031, r_mid=10.1687, r_hi=10.2219)
    got = run(trim_vvp, **r, fill=1, kt=9, trim_k=6258)
    code, sat = linear.rule_code(got["c2"] - got["c1"], 9, 6258)
    assert all(got[f"entry {b}"] == code for b in range(32)) and not sat
    # a constant far too small: code under 0, flagged at 0; d = 0 (no tuning): flagged
    got = run(trim_vvp, **r, krt=8, trim_k=256)
    assert got["code"] == 128
    got = run(trim_vvp, r_lo=10.15, r_mid=10.15, r_hi=10.15, krt=8, trim_k=6258)
    assert got["code"] >= 128


def test_choice_of_chord():
    """The sequencer's reading of the lock point's place from the search's vmid count and the table's code
    (K16 / (20 + code) stands for the ladder's counts), and the chord each place takes (ff_cold's band 0, whose
    gain rises steeply toward vmid: its lower quarter takes the lower half's chord)."""
    k16 = linear.k16(6258, 6)
    d_full = k16 / (20 + 40)
    assert not linear.outer_quarter(1000 + 0.24 * d_full, 1000, 40, 6, 6258)
    assert linear.outer_quarter(1000 - 0.26 * d_full, 1000, 40, 6, 6258)
    b = Blocks.load(ROOT / "tests" / "cases" / "blocks_ff_cold.json")
    core = Core(b)
    f = {v: core.osc.f(0, v) for v in (b.bias.vlo, b.bias.vmid, b.bias.vhi)}
    c = {v: linear.lam_reading(x, linear.K_TUNE)[0] for v, x in f.items()}
    w_lo, w_hi = b.osc.vctrl_min, b.osc.vctrl_max
    low = linear.trim_setting(core, 0, w_lo + (w_hi - w_lo) / 4)
    assert low["outer"]
    assert low["code"] == linear.rule_code(2 * (c[b.bias.vmid] - c[b.bias.vlo]), linear.K_TUNE, 6258)[0]
    mid = linear.trim_setting(core, 0, b.bias.vmid + 0.01)
    assert not mid["outer"]
    assert mid["code"] == linear.rule_code(c[b.bias.vhi] - c[b.bias.vlo], linear.K_TUNE, 6258)[0]
    assert low["code"] > mid["code"]        # the lower half's gain is the lower: a higher code


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_bandwidth_rows_after_trim(corner):
    """Every band, every lock point of the middle half of the window, after the trim: the rows' limits (0.75 to
    1.25 MHz, 50 deg), no code saturating."""
    blocks = Blocks.load(ROOT / "tests" / "cases" / f"blocks_{corner}.json")
    out, tab = linear.rows(blocks)
    assert out["trim_saturated_bands"] == 0
    assert 0.75 <= out["bw_min_mhz"] <= out["bw_max_mhz"] <= 1.25
    assert out["pm_min_deg"] >= 50
    assert 0 < out["trim_code_min"] and out["trim_code_max"] < 127
