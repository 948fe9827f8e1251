"""benches/pfd_post.py: the charge a cycle on pulses of known charge, with the pump's gate feedthrough."""
import numpy as np
import pytest

from benches.pfd_post import T, cycle_bounds, state, window_sums

STEP = 1e-12
AMP = 100e-6
T0 = 5e-9


def pulse(t, start, width, amp):
    return amp * ((t >= start) & (t < start + width))


def train(errors):
    """ref every period, div at ref + e. A cycle's pump charge is AMP e, delivered from 0.3 ns after its first
    edge; the switch gates' feedthrough arrives 0.12 ns after the first edge, -6 fC when ref leads and +1 fC
    when div leads (as the pump at ff_cold)."""
    n = len(errors)
    t = np.arange(0, T0 + (n + 1) * T, STEP)
    r = T0 + np.arange(n + 1) * T
    d = r + np.append(errors, errors[-1])
    i = np.zeros_like(t)
    expected = []
    for k, e in enumerate(errors):
        first = min(r[k], d[k])
        i += pulse(t, first + 0.3e-9, abs(e), AMP * np.sign(e))
        spike = -6e-15 if r[k] < d[k] else 1e-15
        i += pulse(t, first + 0.12e-9, 20e-12, spike / 20e-12)
        expected.append(AMP * e + spike)
    return t, i, r, d, np.array(expected)


def test_cycle_charge_keeps_its_own_feedthrough():
    errors = np.array([0.1e-9, 1.48e-9, -1.28e-9, 1.48e-9, -1.28e-9, -0.7e-9])
    t, i, r, d, expected = train(errors)
    q = window_sums(t, i, cycle_bounds(r, d, len(errors), t[-1]))
    assert q == pytest.approx(expected, abs=0.05e-15)
    # same e, other leader next: equal charges, unlike windows that run 0.15 ns past the next edge
    assert q[2] == pytest.approx(q[4], abs=0.05e-15)


def test_late_window_end_would_show():
    errors = np.array([-0.5e-9, -0.2e-9, 0.05e-9])
    t, i, r, d, expected = train(errors)
    late = [b + 0.15e-9 for b in cycle_bounds(r, d, len(errors), t[-1])]
    q = window_sums(t, i, late)
    assert abs(q[1] - expected[1]) > 6e-15


def test_window_sums_sign_and_scale():
    t = np.arange(0, 10e-9, STEP)
    i = pulse(t, 2e-9, 1e-9, 50e-6) - pulse(t, 6e-9, 2e-9, 50e-6)
    q = window_sums(t, i, [0, 5e-9, 10e-9 - STEP])
    assert q == pytest.approx([50e-15, -100e-15], abs=0.1e-15)


def test_short_run_fails():
    r = T0 + np.arange(5) * T
    with pytest.raises(ValueError):
        cycle_bounds(r, r[:3] + 0.1e-9, 7, 1.0)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        state(tmp_path, "10")
    (tmp_path / "pfd_10.raw").write_bytes(b"garbled")
    with pytest.raises(ValueError):
        state(tmp_path, "10")
