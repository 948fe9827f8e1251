"""The loop bench's model comparison (model_agreement, step_error_pct) and its band choice, without ngspice.

    python3 -m pytest tests/test_step_agreement.py
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model import step  # noqa: E402
from model.blocks import Blocks  # noqa: E402
from model.channels import channel  # noqa: E402
from model.mash111 import mash_words  # noqa: E402

LK = channel("LK")
LEVELS = [0.30, 0.635, 0.97]
# ff_cold, the loop bench's fit (commit bb8285b's cells): f_osc (Hz) at the window's ends and middle; band 15 from a
# check run of chain_fit.curves on the same header and cells
FF_COLD = {15: [2.91739e9, 2.94922e9, 2.98032e9], 16: [2.90146e9, 2.92615e9, 2.95441e9],
           17: [2.88923e9, 2.91389e9, 2.94168e9], 18: [2.87688e9, 2.90163e9, 2.92909e9]}
F_LK = 2.9401600e9


def test_band_is_the_sequencers_nearest_vmid_count():
    """The ff_cold settling run of commit bb8285b ran band 16, vmid 5100 ppm below the target, since band 15 (2750
    ppm above it, the sequencer's pick) was never read: both hold the target inside the window."""
    assert loop.sequencer_band(FF_COLD, LEVELS, 0.624, F_LK) == 15
    assert loop.sequencer_band({b: FF_COLD[b] for b in (16, 17, 18)}, LEVELS, 0.624, F_LK) == 16
    assert loop.sequencer_band({18: FF_COLD[18]}, LEVELS, 0.624, F_LK) is None


@pytest.mark.parametrize("sel, lock", [((0, 1), 1.6e-9), ((1, 0), -1.85e-9), ((0, 1), 2.3e-9)])
def test_sweep_covers_the_lock_point_and_e0(sel, lock):
    """The sweep runs from e = 0 (tau1, tau2) past the skewed lock points of every corner (1.6 to 2.3 ns) by most of
    the MASH's 1.38 ns, in the skew's direction, within 3.5 ns, after a lead-in cycle."""
    pts, seq = loop.sweep_errors(sel)
    s = np.sign(lock)
    assert pts[0] == 0.0 and np.all(np.diff(s * np.array(pts)) > 0)
    assert np.max(np.abs(pts)) <= 3.5e-9 + 1e-15
    assert np.max(s * np.array(pts)) >= abs(lock) + 1.2e-9
    assert seq == [0.0] * loop.SWEEP_LEAD + pts and np.allclose(np.abs(np.diff(pts)), loop.SWEEP_STEP)


def test_pump_sweep_deck_is_the_runs_pump():
    """The sweep holds the run's pump code and skew, vcp and the replica at the lock level, and shapes the divider as
    the settling run's fdiv (low for the last tenth of a cycle)."""
    f = dict(sel=(1, 0), icp=41)
    _, seq = loop.sweep_errors((1, 0))
    text = loop.pump_sweep_deck("* header", Path("cells.spice"), 1.26, f, 0.779, seq, 4e-9, "p.raw")
    assert "vselr sel_r 0 {vdd*1}" in text and "vseld sel_d 0 {vdd*0}" in text
    assert "vi5 icp5 0 {vdd*1}" in text and "vi3 icp3 0 {vdd*1}" in text and "vi0 icp0 0 {vdd*1}" in text
    assert "vi6 icp6 0 {vdd*0}" in text and "vi4 icp4 0 {vdd*0}" in text
    assert "vvcp vcp 0 0.77900" in text and "vdums dums 0 0.77900" in text
    # the replica amplifier started balanced: its railed operating point (vpg at vdd) read at ss_hot otherwise
    assert "v(xcp.vpg)=0.810" in text and "v(xcp.vdum)=0.7790" in text
    div = text.split("vdiv fdiv 0 pwl(")[1].split(")")[0].split()
    t = np.array(div[0::2], float)
    v = np.array(div[1::2], float)
    rises = t[1:][(v[1:] > 0.6) & (v[:-1] < 0.6)]
    falls = t[1:][(v[1:] < 0.6) & (v[:-1] > 0.6)]
    assert np.allclose(rises - 20e-12, 4e-9 + np.arange(len(seq)) * loop.T_REF + np.array(seq), atol=1e-13)
    assert np.allclose(rises[1:] - 20e-12 - (falls[:-1] - 20e-12), 0.1 * loop.T_REF, atol=1e-13)


def test_model_oscillator_is_the_settling_decks_table():
    """The settling deck's behavioural oscillator is linear between the fit's levels; the model's copy of it
    (sampled every 5 mV) reads the same gain at the lock point."""
    f = dict(vt=[0.30, 0.4675, 0.635, 0.8025, 0.97], f_band=[2.91739e9, 2.92850e9, 2.94922e9, 2.96500e9, 2.98032e9])
    cv, fv = loop.behavioural_curve(f, 1.26)
    assert cv[0] == 0 and cv[-1] == 1.26 and np.allclose(fv[1:-1], f["f_band"])
    text = loop.settle_deck(Path("."), "* header", Path("cells.spice"), 1.26, LK,
                            dict(f, band=15, icp=30, sel=(0, 1), v_start=0.55, start_est_ppm=600, t_fdiv=168e-12,
                                 c_vctrl=2.4e-12), [0.5e-9], 1e-6, "x.raw")
    assert "0.63500, 14.746100000" in text
    blocks = Blocks.load(ROOT / "tests/cases/blocks_ff_cold.json")
    vv = np.linspace(0, 1.26, 253)
    b = step.with_fit(blocks, 15, vv, np.interp(vv, cv, fv))
    from model.core import Core
    osc = Core(b).osc
    k_table = (f["f_band"][2] - f["f_band"][1]) / (0.635 - 0.4675)
    assert osc.kvco(15, 0.55) == pytest.approx(k_table, rel=0.01)


def _settle_raw(n_words, vdd=1.2, sign=1):
    """A settling run's reference, mclk and MASH word nodes: the MASH leaves reset at T_PRESET, one word each mclk
    (the reference's falling edge plus 0.1 ns); the reference's edges from T_STEP on come STEP_S late (sign 1) or
    early (sign -1, the step of the skew state (1,0))."""
    t = np.arange(0, loop.T_STEP + 100e-9, 20e-12)
    refs = 0.5e-9 + np.arange(int((t[-1] - 1e-9) / loop.T_REF)) * loop.T_REF
    refs = np.where(refs >= loop.T_STEP, refs + sign * loop.STEP_S, refs)
    ref = np.zeros_like(t)
    mclk = np.zeros_like(t)
    for r in refs:
        ref[(t >= r) & (t < r + loop.T_REF / 2)] = vdd
        mclk[(t >= r + loop.T_REF / 2 + 0.1e-9) & (t < r + loop.T_REF - 0.5e-9)] = vdd
    words = mash_words(LK.frac, n_words)
    w = np.full((4, t.size), 0.0)
    k = 0
    for r in refs:
        x = r + loop.T_REF / 2 + 0.1e-9
        if x <= loop.T_PRESET or k >= n_words:
            continue
        for b in range(4):
            w[b, t >= x] = vdd * ((int(words[k]) >> b) & 1)
        k += 1
    raw = {"time": t, "v(ref)": ref, "v(mclk)": mclk}
    raw.update({f"v(w{b})": w[b] for b in range(4)})
    return raw, refs


@pytest.mark.parametrize("sign", [1, -1])
def test_words_before_step_counts_and_checks_the_mash(sign):
    raw, refs = _settle_raw(400, sign=sign)
    n, t_edge = loop.words_before_step(raw, LK, 1.2)
    first = refs[refs >= loop.T_STEP - loop.STEP_S][0]
    assert t_edge == pytest.approx(first, abs=25e-12)
    falls = refs + loop.T_REF / 2 + 0.1e-9
    assert n == int(np.sum((falls > loop.T_PRESET) & (falls < first)))
    # a word out of the model's sequence fails the check
    bad = dict(raw)
    bad["v(w0)"] = np.where(raw["time"] > 0.8e-6, 1.2 - raw["v(w0)"], raw["v(w0)"])
    with pytest.raises(loop.BenchError):
        loop.words_before_step(bad, LK, 1.2)


def test_model_agrees_with_itself_and_reads_a_slower_loop():
    """model_agreement on the tt blocks: the model's own response (the step's run less the run without it) reads
    0 %, the same loop at a pump code for about two thirds of the current reads a difference."""
    blocks = Blocks.load(ROOT / "tests/cases/blocks_tt.json")
    r = step.step_response(blocks, LK, 16, 35, (1, 0), words_before=150, t_after=2e-6, clean=True)
    keep = r["t"] > -0.6e-6
    pct, _ = step.model_agreement(blocks, LK, 16, 35, (1, 0), r["t"][keep], r["eps"][keep], 150)
    assert pct < 1
    slow = step.step_response(blocks, LK, 16, 10, (1, 0), words_before=150, t_after=2e-6, clean=True)
    pct2, _ = step.model_agreement(blocks, LK, 16, 35, (1, 0), slow["t"][keep], slow["eps"][keep], 150)
    assert pct2 > 5


def test_lock_point_is_the_curves_zero():
    blocks = Blocks.load(ROOT / "tests/cases/blocks_tt.json")
    for sel in ((0, 1), (1, 0)):
        e0 = step.lock_point(blocks, sel)
        c = np.array(sorted(blocks.pump.curve[f"{sel[0]}{sel[1]}"]))
        assert abs(np.interp(e0, c[:, 0], c[:, 1])) < 1e-17
        assert np.sign(e0) == (1 if sel == (0, 1) else -1) and abs(abs(e0) - blocks.pfd.tau2) < 0.5e-9


def test_decks_carry_the_solver_settings_of_the_ff_cold_fixes():
    """The settling deck at trtol 15 (xtrtol=15: at 50 the ff_cold band-16 run stopped at 2.69 us), the
    whole deck's operating point with room for its Newton iterations (itl1: at ff_cold, pump code 32, it failed)."""
    f = dict(vt=[0.30, 0.4675, 0.635, 0.8025, 0.97], f_band=np.array([2.9174e9, 2.9285e9, 2.9492e9, 2.965e9, 2.9803e9]),
             band=15, icp=32, sel=(0, 1), v_start=0.57, start_est_ppm=600, t_fdiv=168e-12, c_vctrl=2.4e-12)
    settle = loop.settle_deck(Path("."), "* header", Path("cells.spice"), 1.26, LK, f, [0.5e-9], 1e-6, "x.raw")
    assert f".options method=trap xtrtol={loop.SETTLE_TRTOL}\n" in settle and loop.SETTLE_TRTOL <= 15
    whole = loop.whole_deck(Path("."), "* header", Path("cells.spice"), 1.26, LK, f, [0.5e-9], 20e-9, "x.raw", 30,
                            15e-9, ic={"vcp": 0.55})
    assert f".options method=trap xtrtol=50 itl1={loop.OP_ITL1}\n" in whole and loop.OP_ITL1 >= 400
