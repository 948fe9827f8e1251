"""The model's divider edge (model/loop.py) under the blocks' delay, latency and ratio convention, on the
stand-in blocks of model/standin.py.

    python3 -m pytest tests/test_model_divider.py
"""

import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import RATIO_CONVENTIONS, Blocks      # noqa: E402
from model.core import Core                             # noqa: E402
from model.loop import new_state                        # noqa: E402
from model.standin import standin_blocks                # noqa: E402

BAND, V_HELD = 16, 0.6
N_PERIODS = 40


def held_edges(blocks, words):
    """fdiv edge times (s from the run's start) with the pump held and vctrl fixed, and f_ck."""
    core = Core(blocks)
    S = new_state(theta0=0.25, word=10, preg=10)
    X = np.full(core.net.n, V_HELD)
    r = core.advance(S, X, len(words), band=BAND, icp=20, sel_r=0, sel_d=0, hold=1, words=np.asarray(words))
    t = [k * 1 / 144e6 + x for k in range(len(words)) for x in r["fd"][k, :r["nfd"][k]]]
    return np.array(t), 0.5 * float(core.osc.f(BAND, V_HELD))


@pytest.fixture
def blocks():
    b = standin_blocks()
    b.pump.leak_hold = 0.0
    return b


def test_latency_adds_one_ck_period(blocks):
    t0, f_ck = held_edges(blocks, [10] * N_PERIODS)
    late = copy.deepcopy(blocks)
    late.div.latency_ck = 1
    t1, _ = held_edges(late, [10] * N_PERIODS)
    assert t0.size > 20 and t1.size == t0.size
    assert np.allclose(t1 - t0, 1 / f_ck, rtol=1e-6, atol=0)


def test_flat_delay_moves_every_edge_alike(blocks):
    words = [10] * 5 + [7, 14, 9, 12, 11, 8, 13, 10] * 4
    t0, f_ck = held_edges(blocks, words)
    flat = copy.deepcopy(blocks)
    flat.div.t_mmd = {str(r): 400e-12 + 3e-12 for r in range(7, 15)}
    keyed = copy.deepcopy(blocks)
    keyed.div.t_mmd = {str(r): 400e-12 + 3e-12 * (r % 2) for r in range(7, 15)}
    t_flat, _ = held_edges(flat, words)
    t_keyed, _ = held_edges(keyed, words)
    assert np.allclose(t_flat - t0, 3e-12, atol=1e-16)
    moved = np.round((t_keyed - t0) / 1e-12, 6)
    assert set(moved) == {0.0, 3.0}


def test_ratio_convention_one_word_later(blocks):
    words = [10] * 12 + [13] * 8 + [8] * 8
    t0, f_ck = held_edges(blocks, words)
    lag = copy.deepcopy(blocks)
    lag.div.ratio_convention = RATIO_CONVENTIONS[1]
    t1, _ = held_edges(lag, words)
    n0 = np.round(np.diff(t0) * f_ck).astype(int)
    n1 = np.round(np.diff(t1) * f_ck).astype(int)
    first0 = int(np.argmax(n0 == 13))
    first1 = int(np.argmax(n1 == 13))
    assert n0[first0 - 1] == 10 and first1 == first0 + 1
    assert list(n1[first1:first1 + 5]) == list(n0[first0:first0 + 5])


def test_unknown_convention_is_refused(blocks):
    blocks.div.ratio_convention = "P after edge k"
    with pytest.raises(ValueError, match="ratio convention"):
        Core(blocks)


def test_blocks_files_load_with_retime_defaults():
    for corner in ("tt", "ss_hot", "ff_cold"):
        b = Blocks.load(ROOT / f"tests/cases/blocks_{corner}.json")
        core = Core(b)
        assert core.latency_ck == 0 and core.word_lag == 0
