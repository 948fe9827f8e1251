"""The skew direction of DR8 (model/linear.py skew_for, rtl/seq.sv) against the pump's window, on the stand-in
blocks of model/standin.py.

    python3 -m pytest tests/test_model_skew.py
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channels import channel                  # noqa: E402
from model.core import Core                         # noqa: E402
from model.linear import F_REF, skew_for, trim_code  # noqa: E402
from model.loop import new_state                    # noqa: E402
from model.mash111 import mash_words, mean_ratio    # noqa: E402
from model.standin import standin_blocks            # noqa: E402

BAND = 16
N_SETTLE, N_READ = 8000, 4000


def excursion(core, v_lock, sel):
    """vcp's least and greatest value in lock at v_lock (the oscillator scaled so that LK locks there)."""
    ch = channel("LK")
    f_t = 2 * F_REF * mean_ratio(ch.frac)
    code, _ = trim_code(core, BAND, v_lock=v_lock)
    S = new_state(theta0=0.3)
    X = np.full(core.net.n, v_lock)
    r = core.advance(S, X, N_SETTLE + N_READ, band=BAND, icp=code, sel_r=sel[0], sel_d=sel[1],
                     fscale=f_t / float(core.osc.f(BAND, v_lock)), words=mash_words(ch.frac, N_SETTLE + N_READ))
    return r["vcp_min"][N_SETTLE:].min(), r["vcp_max"][N_SETTLE:].max()


@pytest.mark.parametrize("side", ["low", "high"])
def test_dr8_swings_toward_vmid(side):
    core = Core(standin_blocks())
    w_lo, w_hi = core.blocks.osc.vctrl_min, core.blocks.osc.vctrl_max
    # the stand-in's trimmed pump swings vcp by about 0.38 V in lock, so its lock points sit near vmid
    v = core.blocks.bias.vmid + (-0.06 if side == "low" else 0.06)
    pick = skew_for(core, v)
    other = (1 - pick[0], 1 - pick[1])
    assert pick == ((0, 1) if side == "low" else (1, 0))

    def margin(sel):
        lo, hi = excursion(core, v, sel)
        return min(lo - w_lo, w_hi - hi)

    m_pick, m_other = margin(pick), margin(other)
    assert m_pick > 0 and m_pick > m_other + 0.02
