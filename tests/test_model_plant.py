"""The plant (model/plant.py) and the edge-by-edge loop under it, on the STAND-IN Blocks of round numbers
(model/standin.py: nothing measured).

    python3 -m pytest tests/test_model_plant.py
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channels import F_REF, channel          # noqa: E402
from model.core import Core                         # noqa: E402
from model.loop import new_state                    # noqa: E402
from model.mash111 import mash_words, mean_ratio    # noqa: E402
from model.osc import Oscillator                    # noqa: E402
from model.plant import Plant, johnson_code, johnson_count   # noqa: E402
from model.standin import f_standin, standin_blocks          # noqa: E402

T = 1 / F_REF
LK = channel("LK")
F_LK = 2 * F_REF * mean_ratio(LK.frac)
HOLD_VMID = dict(band=16, icp=20, hold=1, preset=2, sel_r=0, sel_d=0, vco_en=1, count_en=0, word=10)


@pytest.fixture(scope="module")
def blocks():
    return standin_blocks()


def test_johnson_code():
    assert johnson_code(0) == 0xAA                  # count 0: even outputs low, odd high (cells/lo_count.sp)
    codes = [johnson_code(c) for c in range(16)]
    assert len(set(codes)) == 16
    for c in range(16):
        assert johnson_count(codes[c]) == c
        assert bin(codes[c] ^ codes[(c + 1) % 16]).count("1") == 1      # unit distance


def test_osc_law_meets_points_and_interpolates(blocks):
    o = Oscillator(blocks.osc)
    for b, v, f in blocks.osc.points:
        assert o.f(b, v) == pytest.approx(f, rel=1e-12)
    for b, tol in ((3, 1e-3), (20, 1e-3), (29, 1e-3), (12, 2e-3)):   # 12: continued from bands 0 and 8
        for v in (0.35, 0.6, 0.85):
            # the stand-in's law is exponential in band, the tank's is linear in C: 1e-3 over 8 bands
            assert o.f(b, v) == pytest.approx(f_standin(b, v), rel=tol)
    v = o.vctrl_for(16, F_LK)
    assert o.f(16, v) == pytest.approx(F_LK, rel=1e-9)
    assert o.kvco(16, 0.6) == pytest.approx(50e6, rel=1e-3)


def test_osc_halves_of_the_bank(blocks):
    """band4 also switches the tail segment: a band is drawn from the measured bands of its own half."""
    b = standin_blocks()
    b.osc.points = [[bd, v, f * (1.003 if bd >= 16 else 1.0)] for bd, v, f in b.osc.points]
    o, o0 = Oscillator(b.osc), Oscillator(blocks.osc)
    assert o.f(12, 0.6) == pytest.approx(o0.f(12, 0.6), rel=1e-12)
    assert o.f(20, 0.6) == pytest.approx(1.003 * o0.f(20, 0.6), rel=1e-9)


def test_preset_ties_the_filter(blocks):
    p = Plant(blocks, seed=1)
    for level, pre in ((blocks.bias.vlo, 1), (blocks.bias.vhi, 3), (blocks.bias.vmid, 2)):
        for _ in range(144):                        # 1 us: vcp and vctrl follow C1's node through R1
            o = p.period(dict(HOLD_VMID, preset=pre))
        assert o["vctrl"] == pytest.approx(level, abs=5e-4)
        assert o["vcp"] == pytest.approx(level, abs=5e-4)


def test_count_and_word_convention(blocks):
    p = Plant(blocks, seed=3)
    for _ in range(10):
        p.period(HOLD_VMID)
    counts, edges = [], []
    for n in range(40):
        o = p.period(dict(HOLD_VMID, count_en=1, word=12 if n >= 10 else 10))
        counts.append(johnson_count(o["g"]))
        edges += [n * T + x for x in o["fdiv"]]
    f_ck = o["f_osc"] / 2
    # lo_count: ck cycles a period, modulo 16, never off by more than one count
    steps = np.diff(counts) % 16
    assert set(steps) <= {int(np.floor(f_ck * T)), int(np.ceil(f_ck * T))}
    assert np.mean(steps) == pytest.approx(f_ck * T, abs=0.05)
    # the word of period 10 reaches the divider's cycle that starts at the fdiv edge of period 12
    ratios = np.round(np.diff(edges) * f_ck).astype(int)
    first12 = int(np.nonzero(ratios == 12)[0][0])
    assert edges[first12] // T == 12
    assert set(ratios[:first12]) == {10} and set(ratios[first12:]) == {12}


def test_count_frozen_at_zero(blocks):
    p = Plant(blocks, seed=2)
    for _ in range(5):
        o = p.period(HOLD_VMID)
        assert o["g"] == johnson_code(0)


def lock(blocks, periods, skew=(0, 1), icp=40, seed=1):
    p = Plant(blocks, seed=seed)
    for _ in range(50):
        p.period(HOLD_VMID)
    w = mash_words(LK.frac, periods)
    out = []
    for n in range(periods):
        out.append(p.period(dict(HOLD_VMID, icp=icp, hold=0, preset=0, sel_r=skew[0], sel_d=skew[1],
                                 word=int(w[n]))))
    return p, out


@pytest.mark.parametrize("skew, lock_at", [((0, 1), 2.0e-9), ((1, 0), -2.0e-9), ((1, 1), 0.0)])
def test_fractional_lock(blocks, skew, lock_at):
    p, out = lock(blocks, 4000, skew)
    pe = np.array([o["phase_err"] for o in out[-1000:]])
    assert np.mean(pe) == pytest.approx(lock_at, abs=0.15e-9)
    assert np.max(np.abs(pe - lock_at)) < 1.5e-9           # the MASH's spread, under 2 LO periods
    n_edges = [len(o["fdiv"]) for o in out[-1000:]]
    if skew == (1, 1):                                      # lock at the reference's edge: 0, 1 or 2 a period
        assert sum(n_edges) in range(999, 1002)
    else:
        assert set(n_edges) == {1}


def test_mean_frequency_exact(blocks):
    """The oscillator's cycles over 2000 locked periods against 2 (10 + (F + 1/2) / 2^24)."""
    core = Core(blocks)
    S = new_state(theta0=1.0)
    X = np.full(core.net.n, blocks.bias.vmid)
    o = Oscillator(blocks.osc)
    X[:] = o.vctrl_for(16, F_LK)
    w = mash_words(LK.frac, 6000)
    core.advance(S, X, 4000, band=16, icp=40, sel_r=0, sel_d=1, words=w[:4000])
    r = core.advance(S, X, 2000, band=16, icp=40, sel_r=0, sel_d=1, words=w[4000:])
    ratio = r["cyc"].sum() / 2000
    assert ratio == pytest.approx(2 * mean_ratio(LK.frac), abs=2 * 3 / 2000)   # 3 ck cycles of the MASH's
    assert blocks.osc.vctrl_min < r["vcp_min"].min() and r["vcp_max"].max() < blocks.osc.vctrl_max


def test_faults(blocks):
    p, out = lock(blocks, 1500)
    f0 = out[-1]["f_osc"]
    p.faults["f_shift_ppm"] = 100.0
    o = p.period(dict(HOLD_VMID, hold=1, preset=0, word=10))
    assert o["f_osc"] == pytest.approx(f0 * (1 + 100e-6), rel=300e-6)
    p.faults["osc_dead"] = True
    g = [p.period(dict(HOLD_VMID, count_en=1))["g"] for _ in range(4)]
    assert len(set(g[1:])) == 1
    assert p.period(HOLD_VMID)["fdiv"] == []
    p.faults["osc_dead"] = False
    hot = standin_blocks()
    hot.osc.points = [[b, v, f * 0.99] for b, v, f in hot.osc.points]
    p.faults["blocks"] = hot
    for _ in range(144):
        o = p.period(dict(HOLD_VMID, preset=2))
    assert p.blocks is hot
    assert o["f_osc"] == pytest.approx(0.99 * (1 + 100e-6) * f_standin(16, blocks.bias.vmid), rel=2e-4)


def test_hold_keeps_vctrl(blocks):
    p, out = lock(blocks, 1500)
    v0 = out[-1]["vctrl"]
    for _ in range(144):                                   # 1 us of hold: 1 nA of leakage on about 85 pF
        o = p.period(dict(HOLD_VMID, hold=1, preset=0))
    assert abs(o["vctrl"] - v0) < 0.1


def test_reference_stopped(blocks):
    """DR9: with the reference gone the divider's flop stays set: the pump pulls vcp down unless hold."""
    p, out = lock(blocks, 1500)
    v0 = out[-1]["vcp"]
    ctl = dict(HOLD_VMID, hold=0, preset=0, sel_r=0, sel_d=1, ref=0)
    for _ in range(30):                                   # 0.2 us
        o = p.period(ctl)
    assert o["vcp"] < v0 - 0.3 and o["phase_err"] is None
    p2, out2 = lock(blocks, 1500)
    for _ in range(30):
        o2 = p2.period(dict(ctl, hold=1))
    assert abs(o2["vcp"] - out2[-1]["vcp"]) < 0.05


def released(blocks, periods=50):
    p = Plant(blocks, seed=1)
    for _ in range(periods):
        p.period(HOLD_VMID)
    return p


def test_pump_compliance_stops_vcp_at_the_rails(blocks):
    """The pump's sources leave saturation outside the window (model/loop.py): with the reference stopped the
    down current pulls vcp to vss and no further; with the oscillator dead the up current pulls it to vdd."""
    vdd = blocks.bias.vdd
    ctl = dict(HOLD_VMID, hold=0, preset=0, sel_r=0, sel_d=1)
    p = released(blocks)
    lows = [p.period(dict(ctl, ref=0)) for _ in range(300)]          # 2 us
    assert min(o["vcp_min"] for o in lows) >= 0.0
    assert lows[-1]["vcp"] < 0.05 and lows[-1]["vctrl"] < 0.06
    p = released(blocks)
    p.faults["osc_dead"] = True
    highs = [p.period(ctl) for _ in range(300)]
    assert max(o["vcp_max"] for o in highs) <= vdd
    assert highs[-1]["vcp"] > vdd - 0.05 and highs[-1]["vctrl"] > vdd - 0.06


def test_pump_compliance_loses_lock_past_the_window(blocks):
    """An oscillator offset whose lock point would need vctrl at -0.05 V: the loop runs vcp into the down side's
    triode, where the down current fades; vctrl stops above vss, where the slipping loop's fading down pulses
    meet the skew's one-sided up pulses (0.12 V on the stand-in), and the oscillator runs fast of the target
    (cycles slip)."""
    f_low = float(Oscillator(blocks.osc).f(16, -0.05))
    p = released(blocks)
    p.faults["f_shift_ppm"] = 1e6 * (F_LK / f_low - 1)
    w = mash_words(LK.frac, 1500)
    outs = [p.period(dict(HOLD_VMID, icp=40, hold=0, preset=0, sel_r=0, sel_d=1, word=int(w[n])))
            for n in range(1500)]
    assert 0.0 <= outs[-1]["vctrl"] < 0.2 and min(o["vcp_min"] for o in outs) >= 0.0
    f_mean = np.mean([o["osc_cycles"] for o in outs[-500:]]) * F_REF
    assert f_mean > F_LK * (1 + 300e-6)                    # at least 0.05 V x Kvco fast: slipping
