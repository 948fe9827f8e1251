"""benches/pushing_post.py: the 20 MHz jitter of one ripple period on crossings with a known drift."""
import numpy as np
import pytest

from benches.pushing_post import F_RIP, RIPPLE, fit_tie, rising_crossings

PERIOD = 631.1e-12
DJ_PP = 0.6e-12


def crossings(drift_hz_per_s, phase):
    """LO edges whose frequency ramps at drift_hz_per_s, plus 0.6 ps peak-to-peak of 20 MHz TIE."""
    t = RIPPLE[0] + PERIOD * np.arange(int((RIPPLE[1] - RIPPLE[0]) / PERIOD))
    f0 = 1.0 / PERIOD
    # phase of a ramped frequency, as a time shift: -0.5 (df/dt / f0) t^2
    shift = -0.5 * drift_hz_per_s / f0 * (t - t[0]) ** 2
    return t + shift + 0.5 * DJ_PP * np.sin(2 * np.pi * F_RIP * t + phase)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, 4.0])
def test_one_period_reads_the_sinusoid_through_a_drift(phase):
    # 1 kHz/ns at the LO, as ff_cold's start-up left it
    tc = crossings(1e12, phase)
    tie, amp, per = fit_tie(tc)
    assert 2 * amp == pytest.approx(DJ_PP, rel=0.01)
    assert tie.max() - tie.min() == pytest.approx(DJ_PP, rel=0.05)
    assert per == pytest.approx(PERIOD, rel=1e-4)


def test_without_the_drift_term_the_reading_depends_on_the_phase():
    reads = [2 * fit_tie(crossings(1e12, p), drift=False)[1] for p in (0.0, 1.0, 2.5, 4.0)]
    assert max(reads) - min(reads) > 0.1e-12


def test_rising_crossings_interpolate():
    t = np.arange(0, 10e-9, 1.5e-12)
    v = np.sin(2 * np.pi * 1.6e9 * t - 0.3)
    tc = rising_crossings(t, v)
    expected = (0.3 / (2 * np.pi) + np.arange(tc.size)) / 1.6e9
    assert tc == pytest.approx(expected, abs=5e-15)
