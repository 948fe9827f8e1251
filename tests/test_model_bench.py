"""The model bench (benches/model.py): its sequences, fits and noise forms on known inputs, its decks' templates,
and the blocks files it generated for the tests (tests/cases/blocks_{corner}.json).

    python3 -m pytest tests/test_model_bench.py
"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as mb  # noqa: E402
from model.blocks import SKEW_STATES, Blocks  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def test_phase_error_sweep_is_gradual_and_covers_the_range():
    """The pump run's divider edge per skew state: (0,0) and (1,1) around e = 0 (e = 0 itself for tau1 and tau2),
    the skewed states from the inner side of 0 out to E_MAX on their lock point's side, in E_FINE steps over the
    MASH's span (and back in the states of BACK down to BACK_TO, each of those fine points twice, the kink at
    T/2 - tau1 among them), never more than E_STEP from one cycle to the next (a larger jump would move a
    divider edge into the detector's reset)."""
    for st in SKEW_STATES:
        seq = np.array(mb.e_sequence(st))
        assert np.max(np.abs(np.diff(seq))) <= mb.E_STEP + 1e-15, st
        read = np.round(seq[mb.LEAD_CYCLES:] * 1e12)
        if st in ("00", "11"):
            assert 0.0 in read and read.min() == -read.max() == round(-mb.E_UNSKEWED[st] * 1e12)
            assert len(set(read)) == len(read)
            continue
        s = 1 if st == "01" else -1
        assert (s * read).max() == round(mb.E_MAX * 1e12) and (s * read).min() == round(-mb.E_INNER * 1e12)
        fine = np.unique(read[s * read >= round(mb.E_FINE_FROM * 1e12)])      # ascending
        assert np.all(np.abs(np.diff(fine) - mb.E_FINE * 1e12) < 0.6)
        counts = {x: int(np.sum(read == x)) for x in fine}
        back = round(mb.BACK_TO * 1e12) if st in mb.BACK else None
        want = {x: 2 if back is not None and back <= abs(x) < round(mb.E_MAX * 1e12) else 1 for x in fine}
        assert counts == want, counts
        # the back sweep reaches 0.5 ns below the kink at every corner (tau1 0.18 to 0.34 ns)
        assert st not in mb.BACK or mb.BACK_TO <= mb.T_REF / 2 - 0.34e-9 - 0.5e-9
        # every corner's lock point -+ the MASH's span lies within the fine part (tau2 1.62 to 2.24 ns), to
        # a few tens of ps
        assert mb.E_FINE_FROM <= 1.62e-9 - mb.LOCK_SPAN + 0.02e-9 and 2.24e-9 + mb.LOCK_SPAN <= mb.E_MAX + 0.2e-9


def test_kink_zoom_is_centred_on_the_reference_edge_meeting_the_reset():
    """The (0,1) zoom: e = T/2 - tau1 -+ KINK_HALF on the KINK_STEP grid, one step a cycle."""
    seq = np.array(mb.kink_sequence(0.445e-9))
    read = seq[mb.LEAD_CYCLES:]
    assert np.all(np.abs(np.diff(read) - mb.KINK_STEP) < 1e-15)
    assert abs((read[0] + read[-1]) / 2 - (mb.T_REF / 2 - 0.445e-9)) <= mb.KINK_STEP / 2 + 1e-15
    assert read[-1] - read[0] == pytest.approx(2 * mb.KINK_HALF, abs=1e-15)


def test_divider_stimulus_is_shaped_as_fdiv():
    """The pump run's divider: high from each rising edge until one ck period before the next, low for that
    period (the MMD's fdiv), never a half-period square wave whose falling edge could meet the flop's reset."""
    rises = [4e-9 + k * mb.T_REF + e for k, e in enumerate([0.0, 0.25e-9, 0.5e-9, 0.25e-9])]
    pts = mb.fdiv_pwl(1.2, rises, 0.7e-9, 30e-12)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) >= 0)
    for k, r in enumerate(rises):
        nxt = rises[k + 1] if k + 1 < len(rises) else r + mb.T_REF
        assert np.interp(r - 1e-12, t, v) == 0.0 and np.interp(r + 0.1e-9, t, v) == 1.2
        assert np.interp(nxt - 0.7e-9 - 1e-12, t, v) == 1.2 and np.interp(nxt - 0.6e-9, t, v) == 0.0


def test_templates_fill_completely_and_refuse_leftovers(tmp_path):
    """Every deck template's tokens are the ones the bench fills; an unfilled token is an error, not a deck."""
    for name in ("model_bias.sp", "model_pump.sp", "model_filter.sp", "model_cpnoise.sp", "model_mmd.sp",
                 "model_oscnoise.sp", "model_jitter.sp"):
        assert (ROOT / "benches/lib" / name).exists()
    with pytest.raises(mb.BenchError, match="unfilled"):
        mb.fill("model_bias.sp", HEADER="h.sp")
    text = mb.fill("model_bias.sp", HEADER="h.sp", NETLIST="n.sp")
    assert "@" not in text and "set num_threads=1" in text
    deck = mb.mmd_deck("h.sp", "n.sp", 1.2, 1.47e9, [7, 14], [10e-9, 17e-9], 30e-9, "x.raw")
    assert "@" not in deck and "xmmd ck p3 p2 p1 p0 vdd 0 fdiv mmd" in deck


def test_filter_fit_recovers_a_known_network(tmp_path, monkeypatch):
    """measure_filter's fit on the impedance of a known network (as model_filter.sp's .ac writes it), the
    replica's branch at its drawn ratios to R1 and C1."""
    k_r = mb.rppd_squares("cp", "xrf") / mb.rppd_squares("lpf", "xr1")
    k_c = mb.cap_nominal("cp", "xcf") / mb.cap_nominal("lpf", "xc1")
    truth = np.array([13.5e3, 80e-12, 2.2e-12, 3.0e3, 0.4e-12 + 1.3e-12, k_r * 13.5e3, k_c * 80e-12])
    f = np.logspace(4, np.log10(3e8), 131)
    z, h = mb.network(truth, 2j * np.pi * f)
    vc = z * h
    np.savetxt(tmp_path / "filter_ac.txt", np.column_stack([f, z.real, z.imag, f, vc.real, vc.imag]))
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells/lpf.sp").read_text() + (ROOT / "cells/cp.sp").read_text())
    monkeypatch.setattr(mb, "run_deck", lambda *a: "")
    got = mb.measure_filter(tmp_path, "h.sp", netlist, 1.2, 1.3e-12)
    assert got["fit_err"] < 1e-3
    for k, v in (("r1", 13.5e3), ("c1", 80e-12), ("c2", 2.2e-12), ("r3", 3.0e3), ("c3", 0.4e-12)):
        assert got[k] == pytest.approx(v, rel=1e-3), k
    assert got["replica"]["r"] == pytest.approx(k_r * 13.5e3, rel=1e-3)


def test_phase_noise_of_a_sinusoidal_isf_and_white_noise():
    """A pure-cosine ISF (no average) and white noise: L(f) = 10 log10(h_rms^2 S / (2 pi f)^2 / 2), no 1/f^3."""
    theta = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 24))
    h = 4e11 * np.cos(theta + 0.3)
    pts = [(x, 0.0, 0.0) for x in 2 * np.pi * np.arange(8) / 8]
    f = np.logspace(3, 10, 71)
    s = np.full((8, f.size), 1e-22)
    table, rms, c0, resid = mb.phase_noise(theta, h, pts, f, s, 3e9)
    assert rms == pytest.approx(4e11 / np.sqrt(2), rel=1e-6)
    assert abs(c0) < 1e-9 and resid < 1e-9
    for fx, l_dbc in table:
        assert l_dbc == pytest.approx(10 * np.log10((4e11 ** 2 / 2) * 1e-22 / (2 * np.pi * fx) ** 2 / 2), abs=1e-6)


def test_isf_average_carries_the_flicker():
    """The ISF's average c0 takes the low-frequency excess to the phase: c0^2 <S_fl> / (2 pi f)^2 on top."""
    theta = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    h = 1e10 + 4e11 * np.cos(theta)
    pts = [(x, 0.0, 0.0) for x in 2 * np.pi * np.arange(8) / 8]
    f = np.logspace(3, 10, 71)
    s = np.tile(1e-22 + 1e-16 / f, (8, 1))
    table, _, c0, _ = mb.phase_noise(theta, h, pts, f, s, 3e9)
    assert c0 == pytest.approx(1e10 / 4.1e11, rel=1e-6)
    fx, l_dbc = table[0]                     # 1 kHz
    s_w = 1e-22 + 1e-16 / 3e9
    want = ((1e10 ** 2 + 4e11 ** 2 / 2) * s_w + 1e10 ** 2 * (1e-16 / fx - 1e-16 / 3e9)) / (2 * np.pi * fx) ** 2 / 2
    assert l_dbc == pytest.approx(10 * np.log10(want), abs=1e-3)


def test_edge_jitter_folds_white_noise_within_the_edge():
    """Flat node noise S over the whole band: S / slope^2 plus the band from f_s / 2 to the edge's bandwidth
    folded at 2 / f_s."""
    f = np.logspace(3, 11, 81)
    s_v = np.full(f.size, 1e-16)
    slope = 1e10
    table = mb.edge_jitter(f, s_v, slope, 144e6, 1.2)
    f_edge = 0.35 * slope / (0.8 * 1.2)
    m = (f >= 72e6) & (f <= f_edge)
    fold = np.trapezoid(s_v[m], f[m]) / slope ** 2 * 2 / 144e6
    for _, x in table:
        assert x == pytest.approx(1e-16 / slope ** 2 + fold, rel=1e-9)


def test_missing_model_or_logic_fails_the_bench(tmp_path):
    """The bench never passes on missing figures: rows from a file the model cannot load raise."""
    with pytest.raises(mb.BenchError):
        mb.run_rows(tmp_path / "nothing.json", lambda s: None)


# No listed miss: the ff_cold (1,0) sweep that lost its cycles from -3.5 to -2.25 ns (a 50 % square-wave divider
# whose falling edge met the divider flop's reset) runs on an fdiv-shaped divider now (signoff/pending, pump_sweep).
MISSES = {}


@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.xfail(reason=MISSES[c], strict=False))
                                    if c in MISSES else c for c in CORNERS])
def test_blocks_file_is_the_benchs_output(corner):
    """tests/cases/blocks_{corner}.json: generated by benches/model.py --measure-only at that corner, loadable,
    with every block measured over the ranges the model needs."""
    path = ROOT / "tests/cases" / f"blocks_{corner}.json"
    assert path.exists(), f"{path} not generated yet (python3 benches/model.py --measure-only --out {path})"
    b = Blocks.load(path)
    assert b.corner == corner
    assert "benches/model.py --measure-only" in b.runs["generator"] and "not by hand" in b.runs["generator"]
    assert "left out" in b.runs["pfd, pump"]
    assert len({p[0] for p in b.osc.points}) >= 5 and len({p[1] for p in b.osc.points}) >= 4
    assert all(2.0e9 < p[2] < 4.0e9 for p in b.osc.points)
    assert sorted(int(r) for r in b.div.t_mmd) == list(range(7, 15))
    assert 0.1e-9 < b.pfd.tau1 < 1e-9 and 1e-9 < b.pfd.tau2 < 3e-9      # measured, not judged here (benches/pfd.sp)
    for st in SKEW_STATES:
        e = np.array([p[0] for p in b.pump.curve[st]])
        q = [p[1] for p in b.pump.curve[st]]
        # (0,0) and (1,1) around 0; each skewed state over its lock point -+ the MASH's span in fine steps (cycles
        # beyond the detector's re-arm, if any, are left out and the run's record names them)
        if st in ("00", "11"):
            assert e.min() <= -mb.E_UNSKEWED[st] + 1e-15 and e.max() >= mb.E_UNSKEWED[st] - 1e-15
        else:
            lock = (1 if st == "01" else -1) * b.pfd.tau2
            span = e[np.abs(e - lock) <= mb.LOCK_SPAN]
            assert span.min() <= lock - mb.LOCK_SPAN + mb.E_FINE and span.max() >= min(lock + mb.LOCK_SPAN,
                                                                                      mb.E_MAX) - mb.E_FINE
            assert np.max(np.diff(span)) <= mb.E_FINE + 1e-15
        assert np.max(np.diff(e)) <= mb.E_STEP + 1e-15
        assert np.all(np.diff(q) > 0), f"{st}: the charge rises with the divider's lag"
        assert len(b.noise.pump_current[st]) == len(b.noise.osc_phase)
    for table in (b.noise.osc_phase, b.noise.ref_jitter, b.noise.div_jitter):
        assert table[0][0] <= 1e3 and table[-1][0] >= 1e8
    assert all(np.isfinite(v) for _, v in b.noise.osc_phase)
    assert b.filt.c1 > 10 * b.filt.c2 > 0 and b.filt.r1 > 0 and b.filt.replica["r"] > 0
    raw = json.loads(path.read_text())
    assert raw["bias"]["vlo"] < raw["bias"]["vmid"] < raw["bias"]["vhi"]


def test_pump_noise_weights_white_by_duty_and_slow_noise_by_its_square():
    """In lock the sources reach vcp for t_on = d T: white noise averages to S_w d, slow noise (a charge i t_on a
    period) to S d^2."""
    f = np.logspace(3, 9, 61)
    s_w = 1e-23
    s_i = s_w + 1e-17 / f
    d = 2.3e-9 * mb.F_REF
    table = dict((round(x), v) for x, v in mb.pump_noise_in_lock(f, s_i, 2.3e-9))
    s_top = s_w + 1e-17 / mb.PUMP_WHITE_F
    assert table[1000] == pytest.approx(s_top * d + (s_w + 1e-17 / 1e3 - s_top) * d ** 2, rel=1e-3)
    assert table[100000000] == pytest.approx(s_top * d + (s_w + 1e-17 / 1e8 - s_top) * d ** 2, rel=1e-3)


def test_preset_resistance_from_two_operating_points(tmp_path, monkeypatch):
    """r_preset: C1's node's rise over the 1 uA pushed into it, each preset."""
    log = "\n".join(f"c1_{c}_0 = {v0}\nc1_{c}_1 = {v0 + r * 1e-6}"
                    for c, v0, r in (("01", 0.43, 19e3), ("10", 0.60, 12e3), ("11", 0.77, 20e3)))
    monkeypatch.setattr(mb, "run_deck", lambda *a: log)
    got = mb.measure_preset(tmp_path, "h.sp", "n.sp", 1.2)
    assert got == pytest.approx({"01": 19e3, "10": 12e3, "11": 20e3}, rel=1e-6)


def test_echoed_refuses_a_missing_or_bad_figure():
    """A figure the deck did not print, or printed as nan, stops the bench (never a silent zero)."""
    with pytest.raises(mb.BenchError):
        mb.echoed("x = 1\n", "y")
    with pytest.raises(mb.BenchError):
        mb.echoed("y = nan\n", "y")
    assert mb.echoed("y = 1\ny = 2.5\n", "y") == 2.5
