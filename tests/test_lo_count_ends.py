"""lo_count's reading in the end runs (benches/tuning.py lo_count_errors, used by benches/lo_count_ends.py).

    python3 -m pytest tests/test_lo_count_ends.py
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lo_count_ends  # noqa: E402
from benches.tuning import LC_SKIP, N_LC, lo_count_errors  # noqa: E402

VDD = 1.2
T_CK = 1 / 1.5e9
T_EN = 2e-9


def johnson(count):
    """g7..g0 levels of lo_count at a count (j_k = g_k XOR k odd, Johnson code of modulus 16)."""
    c = count % 16
    j = [k < c if c <= 8 else k >= c - 8 for k in range(8)]
    return [bool(j[k]) ^ (k % 2 == 1) for k in range(8)]


def ring(counts, cycles=LC_SKIP + N_LC + 6, points=40):
    """A raw dict: ck of 1.5 GHz whose rising edges fall at T_EN + (n + 1/2) T_CK, and outputs that take
    counts(n) a quarter period after the n-th edge (n = 1, 2, ...)."""
    t = np.arange((cycles + 4) * points) * T_CK / points
    ph = ((t - T_EN) / T_CK) % 1
    raw = {"time": t, "v(ck)": np.where((ph >= 0.5) & (t > T_EN), VDD, 0.0)}
    n = np.floor((t - T_EN) / T_CK - 0.75) + 1
    n = np.where(t > T_EN, np.maximum(n, 0), 0).astype(int)
    levels = np.array([johnson(counts(k)) for k in range(n.max() + 1)])
    for k in range(8):
        raw[f"v(g{k})"] = np.where(levels[n, k], VDD, 0.0)
    return raw


def test_right_count_reads_no_errors():
    assert lo_count_errors(ring(lambda n: n), T_EN, VDD) == (0, N_LC)


def test_skipped_count_is_one_error():
    err, _ = lo_count_errors(ring(lambda n: n + (n >= LC_SKIP + 10)), T_EN, VDD)
    assert err == 1


def test_counting_at_half_rate_or_backwards_fails_every_read():
    assert lo_count_errors(ring(lambda n: n // 2), T_EN, VDD)[0] >= N_LC // 2
    assert lo_count_errors(ring(lambda n: -n), T_EN, VDD)[0] == N_LC


def test_swapped_outputs_fail():
    raw = ring(lambda n: n)
    raw["v(g0)"], raw["v(g1)"] = raw["v(g1)"], raw["v(g0)"]
    assert lo_count_errors(raw, T_EN, VDD)[0] > N_LC // 4


def test_no_ck_raises():
    raw = ring(lambda n: n)
    raw["v(ck)"] = np.zeros_like(raw["time"])
    with pytest.raises(RuntimeError):
        lo_count_errors(raw, T_EN, VDD)


def test_band_array_follows_the_capacitors():
    assert lo_count_ends.f_top(0, "ss_cold") == pytest.approx(0.95 * lo_count_ends.F_TOP_TT)
    assert lo_count_ends.f_top(0, "ff_hot_low") == pytest.approx(1.06 * lo_count_ends.F_TOP_TT)
    assert lo_count_ends.f_top(31, "tt") < lo_count_ends.f_top(0, "tt")
