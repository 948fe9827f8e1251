"""The pump's replica loop as a state of the edge-by-edge model (model/replica.py, model/loop.py).

    python3 -m pytest tests/test_model_replica.py
"""
import copy
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop as K  # noqa: E402
from model import replica, step  # noqa: E402
from model.channels import channel  # noqa: E402
from model.core import Core  # noqa: E402
from model.standin import standin_blocks  # noqa: E402

# a first-order loop at 9.6 MHz (the form the model benches write), and a PI loop of the shape the small-signal
# measurement gives at tt (zero near 3 MHz, poles at 0.12, 24 and 112 MHz)
FIRST_ORDER = dict(code=20, w0=6.0e7, num=[-6.0e7], den=[1.0])
PI_LOOP = dict(code=20, w0=2 * np.pi * 1e7, num=[-1.478e9, -4.131e9, 1.26e9], den=[1.0, 85.83, 43.20, 3.179])


@pytest.mark.parametrize("fit", [FIRST_ORDER, PI_LOOP])
@pytest.mark.parametrize("k", [0, 1])
def test_replica_exact_between_edges(fit, k):
    """The kernel's modal move and mean of dI_up against expm of the augmented system (state, input, integral of
    dI_up), with a constant base dummy current."""
    A, B, C = replica.state_space(fit)
    lam, cv, vb, V, Vi = replica.modes(fit)
    n = A.shape[0]
    u = 3e-6
    M = np.zeros((n + 2, n + 2))
    M[:n, :n] = A + k * np.outer(B, C)
    M[:n, n] = B * u
    M[n + 1, :n] = C
    y0 = np.linspace(-2e-14, 3e-14, n)
    for h in (1e-12, 0.4e-9, 5e-9, 40e-9):
        ref = expm(M * h) @ np.concatenate([y0, [1.0, 0.0]])
        S = np.zeros(K.NS)
        S[K.RY:K.RY + n] = y0
        mean = K._rep_mean(S, n, k, lam, cv, vb, Vi, u, h)
        K._rep_step(S, n, k, lam, vb, V, Vi, u, h, np.zeros(n, complex))
        assert np.allclose(S[K.RY:K.RY + n], ref[:n], rtol=0, atol=1e-6 * np.max(np.abs(ref[:n])))
        assert mean == pytest.approx(ref[n + 1] / h, rel=1e-7, abs=1e-12)


def test_held_error_settles_at_the_charge_balance():
    """Slow phase errors: the dummy path's current settles at zero, I_up (T - t_up) = I_dn (T - t_dn), so the output
    current is the held curve's over (1 - d_up); fast ones reach the output as the held curve reads them and
    leave their negative on vcpf."""
    d_up = 2.2e-9 * 144e6
    out, dummy = replica.output_share(FIRST_ORDER, np.array([1e3, 100e6]), d_up)
    assert out[0] == pytest.approx(1 / (1 - d_up), rel=1e-3)
    assert abs(dummy[0]) < 1e-3
    assert abs(out[1]) == pytest.approx(1, abs=0.05)
    assert dummy[1].real == pytest.approx(-1, abs=0.1)


def test_fit_at_interpolates_between_codes():
    fits = [dict(code=0, w0=1.0, num=[-4e7], den=[1.0]), dict(code=40, w0=1.0, num=[-8e7], den=[1.0])]
    assert replica.fit_at(fits, 10)["num"] == [pytest.approx(-5e7)]
    assert replica.fit_at(fits, 127)["num"] == [-8e7]
    assert replica.fit_at([], 20) is None


def test_loop_with_the_replica_locks_and_follows_sooner():
    """On the stand-in, the step's response with the replica free crosses zero sooner and its tail is no larger than
    the held one's: the replica's extra up current raises the pump's gain below its own crossover."""
    held = standin_blocks()
    free = copy.deepcopy(held)
    free.pump.replica = [FIRST_ORDER]
    args = (channel("LK"), 16, 20, (0, 1))
    r_h = step.step_response(held, *args, words_before=300, t_after=2.5e-6, clean=True)
    r_f = step.step_response(free, *args, words_before=300, t_after=2.5e-6, clean=True)
    tail = [np.max(np.abs(r["eps"][r["t"] > 2.0e-6])) for r in (r_h, r_f)]
    assert tail[1] <= tail[0] < 0.1 * 0.5e-9
    first = [r["t"][(r["t"] > 0) & (r["eps"] < 0)][0] for r in (r_h, r_f)]
    assert first[1] < first[0]
    assert Core(free).replica_modes(20)[0] == 1


def test_replica_fit_recovers_a_known_open_loop():
    """benches/model.py replica_fit on the open loop of known gain, pole, zero and high poles (tt's figures), written
    as model_replica.sp's .ac gives it; the kernel's fit answers the same G(s)."""
    from benches import model as mb
    truth = (1.76e9, 2.5e7, 6.3e5, 1.8e8)
    f = np.logspace(4, 9, 101)
    i_ac = mb.replica_open_loop(truth, 2j * np.pi * f)
    fit, fig = mb.replica_fit(f, i_ac, 31)
    assert fig["g0"] == pytest.approx(truth[0], rel=1e-4)
    assert fig["zero_mhz"] * 2e6 * np.pi == pytest.approx(truth[1], rel=1e-4)
    assert fig["fit_pct"] < 0.01
    g = replica.g_of(fit, f) / (2j * np.pi * f)
    assert np.allclose(g, i_ac, rtol=1e-4, atol=0)
    assert np.all(replica.modes(fit)[0][1].real < 0)


def test_share_current_enters_only_with_the_replica():
    """Pump.g_share moves charge from vcp into the dummy path: it changes the response only where the replica is a
    state, and a zero share leaves it as it was."""
    held = standin_blocks()
    held.filt.replica = dict(r=100e3, c_a=10e-12, c_b=0.0)
    free = copy.deepcopy(held)
    free.pump.replica = [FIRST_ORDER]
    args = (channel("LK"), 16, 20, (0, 1))
    kw = dict(words_before=300, t_after=1.0e-6, clean=True)
    base = step.step_response(free, *args, **kw)["eps"]
    shared = copy.deepcopy(free)
    shared.pump.g_share = 30e-6
    assert np.max(np.abs(step.step_response(shared, *args, **kw)["eps"] - base)) > 1e-12
    held_shared = copy.deepcopy(held)
    held_shared.pump.g_share = 30e-6
    assert np.array_equal(step.step_response(held_shared, *args, **kw)["eps"],
                          step.step_response(held, *args, **kw)["eps"])
    free.pump.g_share = 0.0
    assert np.array_equal(step.step_response(free, *args, **kw)["eps"], base)
