"""The model's loop, linear loop, noise and step response (model/), on the STAND-IN Blocks of round numbers
(model/standin.py: nothing measured).

    python3 -m pytest tests/test_model_loop.py
"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linear, noise, step            # noqa: E402
from model.channels import channel                # noqa: E402
from model.core import Core, pump_icp             # noqa: E402
from model.filt import Network                    # noqa: E402
from model.loop import _advance, new_state        # noqa: E402
from model.mash111 import mean_ratio              # noqa: E402
from model.standin import pump_curve, standin_blocks   # noqa: E402

LK = channel("LK")
F_LK = 2 * 144e6 * mean_ratio(LK.frac)
SHORT = dict(n_settle=8000, n_run=2 ** 16)


@pytest.fixture(scope="module")
def blocks():
    return standin_blocks()


@pytest.fixture(scope="module")
def core(blocks):
    return Core(blocks)


@pytest.mark.parametrize("preset", [False, True])
def test_filter_exact_between_edges(blocks, preset):
    """The modal solution against expm of the augmented system (state, input, integral of vctrl)."""
    net = Network(blocks.filt)
    lam, V, Vinv, bm = net.modes(preset)
    C, G, B = net.matrices(preset)
    n = net.n
    A = -G / C[:, None]
    Bu = (B / C[:, None]) @ np.array([150e-6, 0.45])
    M = np.zeros((n + 2, n + 2))
    M[:n, :n] = A
    M[:n, n] = Bu
    M[n + 1, :n] = np.eye(n)[2]
    x0 = np.array([0.62, 0.55, 0.58, 0.60][:n])
    for h in (1e-12, 0.4e-9, 7e-9, 2e-6):
        y = expm(M * h) @ np.concatenate([x0, [1.0, 0.0]])
        out, wz, wi = np.empty(n), np.empty(n), np.empty(n)
        vbar = _advance(x0.copy(), lam, V, Vinv, bm, 150e-6, 0.45, h, out, wz, wi)
        assert np.allclose(out, y[:n], atol=1e-9)
        assert vbar == pytest.approx(y[n + 1] / h, abs=1e-9)


def test_network_impedance(blocks):
    """Z at vcp against the elements' impedances written out."""
    net = Network(blocks.filt)
    f = np.array([1e4, 1e6, 1e8])
    z, zc = net.transfer(f)
    s = 2j * np.pi * f
    z3 = net.r3 + 1 / (s * net.c3)
    y = s * net.c2 + 1 / (net.r1 + 1 / (s * net.c1)) + 1 / z3 + 1 / (net.rr + 1 / (s * net.cr))
    assert np.allclose(z, 1 / y, rtol=1e-9)
    assert np.allclose(zc, (1 / y) / z3 / (s * net.c3), rtol=1e-9)


def test_trim_and_pump_gain(blocks, core):
    # (20 + code) (f(vhi) - f(vlo)) = K_TRIM: 50 MHz/V over 0.348 V, 1.76 GHz / 17.4 MHz gives 101 - 20
    assert linear.trim_code(core, 16) == (81, False)
    # as rtl/trim.sv: lambda counts over 512 periods at vlo and vhi, trim_k 6258 over 1024 periods
    lo, hi = (linear.lam_reading(core.osc.f(16, v), 9)[0] for v in (blocks.bias.vlo, blocks.bias.vhi))
    assert linear.trim_code(core, 16) == linear.rule_code(hi - lo, 9, 6258)
    # a straight tuning curve: every lock point, inner or outer, the same code
    for v in linear.lock_points(blocks):
        assert linear.trim_code(core, 16, v_lock=v)[0] in (80, 81, 82)
    code = 78
    icp = pump_icp(blocks.pump.i_unit, code)
    assert linear.pump_gain(core, "01", code) == pytest.approx(1.02 * icp, rel=1e-3)   # up alone varies
    assert linear.pump_gain(core, "10", code) == pytest.approx(0.98 * icp, rel=1e-3)   # down alone varies
    assert linear.lock_point_e(core, "01", code) == pytest.approx(2.0e-9 * 0.98 / 1.02 + 0.45e-9 * (0.98 / 1.02 - 1),
                                                                 abs=2e-12)


def test_every_band_after_trim(blocks):
    out, tab = linear.rows(blocks)
    assert len(tab) == 32 and out["trim_saturated_bands"] == 0
    assert 0.75 < out["bw_min_mhz"] <= out["bw_max_mhz"] < 1.25
    assert out["pm_min_deg"] > 50


@pytest.mark.parametrize("sel, frac_en, band", [((1, 0), True, 16), ((1, 1), False, 19)])
def test_step_against_linear_loop(blocks, core, sel, frac_en, band):
    """The edge-by-edge loop's response to a 0.5 ns reference step (less the same run with no step) against
    the linear loop's: within 5 % of the peak."""
    code, _ = linear.trim_code(core, band)
    r = step.step_response(blocks, LK, band, code, sel, frac_en=frac_en, t_after=2e-6, words_before=150,
                           clean=True, core=core)
    t, e = r["t"], r["e"]
    f_t = F_LK if frac_en else 2 * 144e6 * 10
    v = core.osc.vctrl_for(band, f_t)
    tl = t[t > 0][:250]
    el = linear.step_error_linear(core, band, code, f"{sel[0]}{sel[1]}", v, tl)
    assert np.min(e) == pytest.approx(-0.5e-9, abs=0.02e-9)
    tt = np.concatenate((t[t < 0], tl))
    ee = np.concatenate((np.zeros((t < 0).sum()), el))
    assert step.step_error_pct(t, e, tt, ee, smooth=7e-9, span=1.7e-6) < 5
    # the LO's phase against the reference: +0.5 ns at once, the detector's error less the edge's own shift
    assert r["eps"][t >= 0][0] == pytest.approx(0.5e-9, abs=0.01e-9)
    assert step.step_error_pct(t, -r["eps"], tt, ee, smooth=7e-9, span=1.7e-6) < 5


def test_step_error_pct_reads_share_of_peak():
    t = np.arange(-1e-6, 2e-6, 1 / 144e6)
    r = np.where(t >= 0, -0.5e-9 * np.exp(-t / 0.3e-6), 0.0)
    assert step.step_error_pct(t, 1.1 * r, t, r, smooth=1e-9) == pytest.approx(10, abs=0.5)


def test_folding_skew_on_off(blocks, core):
    """The stand-in's pump (up 2 % strong, down 2 % weak) kinks at e = 0: fractional with skew off folds the
    MASH's noise into the band, with skew on the loop stays on one slope. An ideal pump folds nothing."""
    w = noise.mash_words(LK.frac, SHORT["n_settle"] + SHORT["n_run"])
    on = noise.case(core, F_LK, w, "auto", **SHORT)
    off = noise.case(core, F_LK, w, (1, 1), band=on["band"], code=on["code"], **SHORT)
    assert off["parts_inband_dbc"]["mash_fold"] - on["parts_inband_dbc"]["mash_fold"] > 20
    assert off["inband_dbc"] - on["inband_dbc"] > 6
    ideal = standin_blocks()
    ideal.pump.curve = {st: pump_curve(20e-6, 20, 0.45e-9, 2e-9, int(st[0]), int(st[1]), up=1.0, dn=1.0)
                        for st in ideal.pump.curve}
    ci = Core(ideal)
    off_i = noise.case(ci, F_LK, w, (1, 1), band=on["band"], code=on["code"], **SHORT)
    assert off_i["parts_inband_dbc"]["mash_fold"] < off["parts_inband_dbc"]["mash_fold"] - 20
    assert on["edges_missing"] == 0 and abs(on["ppm"]) < 0.1


def test_device_noise_in_band(blocks, core):
    """Far inside the loop the pump's noise reaches the output as S_i (T_ref / Kpd)^2, the reference's as is."""
    code, _ = linear.trim_code(core, 16)
    v = core.osc.vctrl_for(16, F_LK)
    f = np.array([3e3])
    dev, info = noise.device_psd(core, 16, code, "10", v, f)
    s_i = noise.table(blocks.noise.pump_current["10"], f) * (20 + code) / (20 + blocks.pump.code)
    assert dev["pump"][0] == pytest.approx(s_i[0] * (1 / 144e6 / info["kpd"]) ** 2, rel=0.02)
    assert dev["ref"][0] == pytest.approx(2e-34, rel=0.02)


def test_synth_psd():
    rng = np.random.default_rng(5)
    x = noise.synth(lambda f: 1e-30 * (1 + 1e5 / f), 2 ** 18, 144e6, rng)
    f, s = noise.welch(x, fs=144e6, nperseg=2 ** 14)
    for fx in (2e5, 1e6, 1e7):
        m = (f > 0.8 * fx) & (f < 1.25 * fx)
        assert np.mean(s[m]) == pytest.approx(1e-30 * (1 + 1e5 / fx), rel=0.15)


def test_seeded_sources_against_linear_sum(blocks, core):
    """The devices' noise as seeded sources in the edge-by-edge run against the loop's transfer functions
    applied to the same PSDs plus the noiseless run: the jitter within 5 %."""
    w = noise.mash_words(LK.frac, SHORT["n_settle"] + SHORT["n_run"])
    on = noise.case(core, F_LK, w, "auto", **SHORT)
    _, _, j_td, _ = noise.td_case(core, F_LK, w, tuple(int(c) for c in on["skew"]), on["band"], on["code"],
                                  seed=3, **SHORT)
    assert j_td == pytest.approx(on["jitter_ps"], rel=0.05)


def test_measured_dac_scales_the_pump():
    """With Pump.dac the pump's charge and gain scale with the measured current, not (20 + code)."""
    b = standin_blocks()
    icp20 = pump_icp(b.pump.i_unit, 20)
    b.pump.dac = [[0, 0.5 * icp20], [20, icp20], [40, 1.8 * icp20], [127, 7.0 * icp20]]
    c = Core(b)
    assert c.scale(40) == pytest.approx(1.8)
    assert linear.pump_gain(c, "01", 40) == pytest.approx(1.02 * 1.8 * icp20, rel=1e-3)


@pytest.mark.parametrize("state,offset,sign", [("00", +0.04, -1), ("00", -0.04, +1), ("10", +0.04, +1),
                                               ("10", -0.04, +1), ("01", +0.04, -1), ("01", -0.04, -1)])
def test_slipping_mean_current(state, offset, sign):
    """The detector's mean current while the loop slips, the LO held 4 % off (divider fast for a positive
    offset), vcp at vmid: (0,0) pulls toward the channel; a skewed state loses the edges that meet the other
    flop's tau2 reset and pulls the way of its one-sided pulse either way. The extracted detector and pump at
    ss_hot, code 20, gave -46.0 / +39.5 uA in (0,0) fast / (1,0) slow and +16.8 / -18.1 uA in (1,0) fast /
    (0,1) slow."""
    b = standin_blocks()
    b.filt.c1 = b.filt.c2 = b.filt.c3 = 1e-3            # vcp stands still: the filter only integrates
    b.filt.r1 = b.filt.r3 = 1.0
    c = Core(b)
    vmid = b.bias.vmid
    f_vmid = c.osc.f(16, vmid)
    n = 2000
    S = new_state(0.3, word=10, preg=10)
    X = np.full(c.net.n, vmid)
    out = c.advance(S, X, n, band=16, icp=20, sel_r=int(state[0]), sel_d=int(state[1]),
                    fscale=2 * 144e6 * 10 * (1 + offset) / f_vmid, words=np.full(n, 10.0))
    assert np.sign(out["vcp"][-1] - vmid) == sign
