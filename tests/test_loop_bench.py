"""The loop bench's entry points: the main job's channel check, and the deck it writes.

    python3 -m pytest tests/test_loop_bench.py
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from model.channels import NAMES, channel  # noqa: E402


def test_make_loop_refuses_unknown_channel(tmp_path):
    """`make loop CHANNEL=XX` stops with the valid names and runs no simulation."""
    res = subprocess.run(["make", "--no-print-directory", "loop", "CHANNEL=XX"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    out = res.stdout + res.stderr
    assert res.returncode != 0
    assert "unknown L-band channel 'XX'" in out
    assert all(name in out for name in NAMES)
    assert "signoff sim" not in res.stdout  # make stopped before the simulation's recipe line


def _fit_example():
    """A fit of the shape benches/loop.py's fit() returns (tt, band 14, as read by the oscillator's curve)."""
    vt = [0.30, 0.4525, 0.605, 0.7575, 0.91]
    return dict(band=14, v_start=0.598, start_est_ppm=600, sel=(0, 1), icp=40, vt=vt,
                f_band=np.array([2.9316e9, 2.9396e9, 2.9476e9, 2.9555e9, 2.9633e9]), ladder=(0.425, 0.599, 0.773),
                t_fdiv=235e-12, c_vctrl=1.41e-12, kvco=52e6, f_target=2 * loop.F_REF * 10.2089)


def test_whole_deck_is_transistors_throughout(tmp_path):
    """The transistor run's deck: cells/lo_synth.sp, the MASH as its only d_cosim, nothing behavioural."""
    text = loop.whole_deck(tmp_path, "* header", tmp_path / "cells.spice", 1.2, channel("LK"), _fit_example(),
                           [0.5e-9], 20e-9, "x.raw", 30, 15e-9, ic={"vcp": 0.5})
    assert "cells/lo_synth.sp" in text and "benches/lib/mash_cosim.sp" in text
    assert "benches/behav" not in text and "d_osc" not in text and "d_cosim" not in text
    assert ".nodeset" in text and ".ic v(vcp)=0.50000" in text


def test_settle_deck_keeps_the_loop_blocks_in_transistors(tmp_path):
    """The settling run: detector, pump, filter and bias as cells; retime flops, oscillator and divider
    behavioural (the retime flops clocked by the detector's own rck)."""
    text = loop.settle_deck(tmp_path, "* header", tmp_path / "cells.spice", 1.2, channel("LK"), _fit_example(),
                            [0.5e-9], 1e-6, "x.raw")
    for inst, cell in (("xbias", "bias_beta"), ("xpfd", "pfd_sr"), ("xcp", "cp"), ("xlpf", "lpf")):
        assert any(line.startswith(inst + " ") and line.split()[-1] == cell for line in text.splitlines())
    assert "arin [w3 w2 w1 w0 rck] [dw3 dw2 dw1 dw0 drck] adc_s" in text
    assert not any(line.split()[-1] == "retime" for line in text.splitlines() if line.startswith("x"))
    assert "d_osc" in text and "vco" not in [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    # the start: the filter's nodes charged by .ic, no ladder preset (RV2: 300 to 1000 ppm off lock)
    assert ".ic v(xlpf.c1)=0.59800 v(vcp)=0.59800 v(vctrl)=0.59800" in text
    assert "vpr1 preset1 0 pwl(0 {vdd*0} " in text and "vpr0 preset0 0 pwl(0 {vdd*0} " in text


def test_pfd_clear_answers_a_waiting_divider_edge():
    """The ff_cold transistor run of commit 3d85149: the reference's move during the hold left the divider's edge
    at 19.55 ns unanswered, and the detector then read every later cycle one period off (dn 4.8 ns a cycle)."""
    divs = np.array([1.602, 3.193, 5.937, 8.658, 12.741, 19.547, 26.352, 33.158]) * 1e-9
    refs = list(np.array([0.5, 7.444, 14.389, 24.213, 31.157, 38.102]) * 1e-9)
    t_a = 24.213e-9 - 0.05e-9
    assert loop.pfd_state(refs, divs, t_a) == ("dn", divs[5])
    new = loop.pfd_clear(refs, divs, t_a, refs[0], 25e-9)
    assert loop.pfd_state(new, divs, t_a)[0] == "clear"
    assert len(new) == len(refs) + 1 and abs(new[3] - 20.547e-9) < 1e-12
    # and the reference keeps its edges' pulses apart
    assert "2.054700e-08 0 2.056700e-08 1.26" in loop.ref_pwl(1.26, new[:6], 40e-9)


def test_pfd_clear_answers_before_the_release():
    """The first ss_hot settling run of the charged start: the divider's edge at 39.10 ns waited, 0.9 ns before the
    release at 40 ns; an answer 1 ns after it reset under the skew (0,1), tau2 longer, and ate the placed reference
    edge at 42.81 ns. The answer comes 1.2 ns before it instead, so the reset ends before the release."""
    divs = np.array([1.025, 3.744, 6.464, 9.183, 11.902, 18.701, 25.499, 32.297, 39.095, 45.896]) * 1e-9
    refs = list(np.array([0.51, 7.454, 14.399, 21.343, 28.288, 35.232, 42.806, 49.75]) * 1e-9)
    t_a = 42.806e-9 - 0.05e-9
    assert loop.pfd_state(refs, divs, t_a) == ("dn", divs[8])
    new = loop.pfd_clear(refs, divs, t_a, refs[0], 40e-9)
    assert loop.pfd_state(new, divs, t_a)[0] == "clear"
    assert len(new) == len(refs) + 1 and abs(new[6] - 37.895e-9) < 1e-12


def test_pfd_clear_drops_a_waiting_reference_edge():
    divs = np.array([5.0, 12.0, 19.0]) * 1e-9
    refs = [1e-9, 4e-9, 10e-9, 16e-9, 19.5e-9, 21e-9]
    t_a = 20.5e-9
    assert loop.pfd_state(refs, divs, t_a) == ("up", 19.5e-9)
    assert loop.pfd_state(loop.pfd_clear(refs, divs, t_a, refs[0], 30e-9), divs, t_a)[0] == "clear"


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_response_reads_the_los_phase_against_the_reference(sign):
    """A locked LO (no loop): a reference step of +-0.5 ns reads +-0.5 ns at once and stays there."""
    f_ck = 1.47e9
    r = 10
    t_ref = 1 / 144e6
    n = f_ck * t_ref                                   # ck cycles a reference period (not an integer)
    t = np.linspace(0, 3.2e-6, 800001)
    div_edges = np.arange(0.2e-9, 3.2e-6, r / f_ck)
    fdiv = np.zeros_like(t)
    for e in div_edges:
        fdiv[(t >= e) & (t < e + 2e-9)] = 1.2
    refs = 1e-9 + np.arange(0, int(3.1e-6 / t_ref)) * t_ref
    refs = np.where(refs >= loop.T_STEP, refs + sign * 0.5e-9, refs)
    ref = np.zeros_like(t)
    for e in refs:
        ref[(t >= e) & (t < e + t_ref / 2)] = 1.2
    raw = {"time": t, "v(fdiv)": fdiv, "v(ratio)": np.full_like(t, r), "v(ref)": ref}
    ts, eps = loop.phase_step_response(raw, 1.2)
    assert abs(np.mean(eps[ts < 0])) < 1e-12
    assert np.allclose(eps[ts > 0], sign * 0.5e-9, atol=5e-12)
    assert n > 10


# listed miss (signoff/pending, loop_transistor_budget): the retimed divider, the new detector, the pump and the
# oscillator's cascode bias hold 454
@pytest.mark.xfail(strict=True, reason="loop deck over the plan's 400 transistors (pending: loop_transistor_budget)")
def test_loop_transistor_count():
    cells = "\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in loop.LOOP_CELLS)
    n = loop.loop_transistors(cells)
    assert 0 < n <= 400, f"loop deck holds {n} transistors (at most 400)"


def test_lo_cycles_between_divider_edges():
    """The settling run counts the LO's cycles between the divider's edges: r_k cycles in cycle k."""
    t = np.linspace(0, 100e-9, 200001)
    ratios = [10, 11, 9, 12, 10, 10, 8, 14]
    f_ck = 1.47e9
    edges = np.cumsum([0.0] + [r / f_ck for r in ratios]) + 1e-9
    fdiv = np.zeros_like(t)
    ratio = np.full_like(t, ratios[0], dtype=float)
    for k, e in enumerate(edges[:-1]):
        fdiv[(t >= e) & (t < e + 2e-9)] = 1.2
        ratio[t >= e + 50e-12] = ratios[k]
    de, cyc = loop.lo_edges(t, fdiv, ratio, 1.2)
    assert np.allclose(np.diff(cyc), ratios[:len(de) - 1])
    mids, errs = loop.windows(de, cyc, 0, de[-1] + 1e-12, f_ck, width=de[-1] - de[0], hop=1)
    assert abs(errs[0]) < 5


def test_transistor_count_reads_comments_and_m():
    net = """
.subckt a x y
xm1 x y 0 0 sg13_lv_nmos w=1u l=0.13u m=8 $ one instance, m=8
xm2 x y 0 0 sg13_lv_pmos w=1u l=0.13u ; another
.ends
.subckt top p
xa1 p q a
xa2 q p a
.ends
"""
    assert loop.count_transistors(net, "top") == 4


def test_spur_deck_measures_its_own_gain():
    """RV6: the spur bench reads the oscillator's gain in its own run (band 0 at vlo and vhi), not a constant."""
    text = (ROOT / "benches/spur.sp").read_text()
    code = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    assert ".if (osc == 1)" in code and "alterparam kvco = $&kv" in code and "alterparam osc = 0" in code
    assert "xvco tank_p tank_n vctrlo 0 0 0 0 0 vdd nbias vdd 0 vco" in code
    assert "echo \"spur_kvco_mhz_v = " in code and "echo \"spur_f_vlo_ghz = " in code
    assert not any(k in code for k in ("66.6e6", "77.4e6", "81.8e6"))


def _pulses(t, spans, vdd=1.2):
    v = np.zeros_like(t)
    for a, b in spans:
        v[(t >= a) & (t < b)] = vdd
    return v


def _detector(lose=None):
    """Ten cycles in (1,0): the divider 1.85 ns ahead, dn cleared tau1 (0.4 ns) after the later flop fires, up
    tau2 (1.9 ns) after that. `lose` leaves one divider edge without its dn pulse."""
    t = np.arange(0, 75e-9, 1e-12)
    refs = 5e-9 + np.arange(10) * loop.T_REF
    divs = refs - 1.85e-9
    ups = [(r + 0.1e-9, r + 2.4e-9) for r in refs]
    dns = [(d + 0.1e-9, r + 0.5e-9) for k, (d, r) in enumerate(zip(divs, refs)) if k != lose]
    ref = _pulses(t, [(r, r + loop.T_REF / 2) for r in refs])
    div = _pulses(t, [(d, d + 3e-9) for d in divs])
    return t, ref, div, _pulses(t, ups), _pulses(t, dns)


def test_rearm_is_read_against_either_input():
    """RP4: in (1,0) the next divider edge comes 2.69 ns after the detector clears, the next reference edge 4.54 ns."""
    t, ref, div, up, dn = _detector()
    got = loop.detector_margins(t, ref, div, up, dn, 1.2, -1.85e-9, 0, 60e-9)
    assert got["rearm_margin_ns"] == pytest.approx(5.09 - 2.4, abs=0.01)
    assert got["lost_edges"] == 0


def test_lost_edges_are_counted():
    t, ref, div, up, dn = _detector(lose=4)
    assert loop.detector_margins(t, ref, div, up, dn, 1.2, -1.85e-9, 0, 60e-9)["lost_edges"] == 1
    with pytest.raises(loop.BenchError):
        loop.detector_margins(t, ref, np.zeros_like(t), up, dn, 1.2, -1.85e-9, 0, 60e-9)


@pytest.mark.parametrize("sel, lock", [((0, 1), 1.85e-9), ((1, 0), -1.85e-9)])
def test_offsets_sit_on_the_long_side(sel, lock):
    """The release's phase error and the reference step both move e = t_div - t_ref from the lock point toward 0,
    away from the re-arm bound."""
    early = [0.5e-9 + k * loop.T_REF for k in range(5)]
    first_after = loop.T_PRESET + 1.3e-9
    edges, r_rel = loop.placed_edges(early, first_after, lock, sel)
    e_release = first_after - r_rel
    assert abs(e_release) == pytest.approx(abs(lock) - loop.PHASE0, abs=1e-15)
    assert np.sign(e_release) == np.sign(lock)
    edges = np.array(edges)
    t_edge = loop.step_edge(edges)
    k = int(np.argmin(np.abs(edges - t_edge)))
    jump = edges[k] - edges[k - 1] - loop.T_REF           # the reference's step; e moves by -jump
    assert abs(jump) == pytest.approx(loop.STEP_S, abs=1e-15)
    assert abs(lock - jump) < abs(lock)
    assert loop.T_STEP - loop.STEP_S <= t_edge < loop.T_STEP + loop.T_REF + loop.STEP_S


def _fit_with_trap(c=1.22):
    f = _fit_example()
    f.update(trap_c=1.21, trap_c_deck=c, trap=dict(band=99, v=0.6, f0=0.0), kvco=52e6)
    return f


def test_held_deck_against_its_fit_with_the_step_taken_out():
    """A held deck's tank at a uniform step: the trapezoidal rule's error (c e) is taken out before the comparison;
    the fit puts the deck's vctrl 50 ppm above the deck's true frequency."""
    f = _fit_with_trap()
    v = 0.6
    f_true = np.interp(v, f["vt"], f["f_band"]) * (1 - 50e-6)
    h = 1 / (30 * f_true)
    f_run = f_true
    for _ in range(20):                                  # the run's own frequency: f_true (1 - c e(f_run))
        f_run = f_true * (1 - f["trap_c_deck"] * (2 * np.pi * f_run * h) ** 2 / 12)
    t = np.arange(0, 30e-9, h)
    raw = {"time": t, "v(tank_p)": 1.2 + 0.4 * np.sin(2 * np.pi * f_run * t), "v(tank_n)": np.full_like(t, 1.2),
           "v(vctrl)": np.full_like(t, v)}
    got = loop.held_against_fit(raw, f, 6e-9, 25e-9)
    assert got["held_fit_offset_ppm"] == pytest.approx(-50, abs=3)
    assert got["held_fit_ppm"] == pytest.approx(50, abs=3)
    assert got["held_step_ppm"] == pytest.approx((1 - f_true / f_run) * 1e6, abs=3)     # trap_error.error_ppm
    assert got["held_step_ppm"] < -3000
    with pytest.raises(loop.BenchError):                 # too few cycles
        loop.held_against_fit(raw, f, 6e-9, 7e-9)
    with pytest.raises(loop.BenchError):                 # vctrl outside the fit's table
        loop.held_against_fit(dict(raw, **{"v(vctrl)": np.full_like(t, 1.1)}), f, 6e-9, 25e-9)


def test_held_shift_starts_the_deck_at_the_target_in_its_own_cycles():
    f = _fit_with_trap()
    v_lock = float(np.interp(f["f_target"], f["f_band"], f["vt"]))
    shift = loop.held_shift(f, 30)
    e = (2 * np.pi * f["f_target"] * loop.whole_tmax(f, 30)) ** 2 / 12
    f_own = (f["f_target"] + f["kvco"] * shift) * (1 - f["trap_c_deck"] * e)
    assert f_own == pytest.approx(f["f_target"], rel=1e-9)
    assert 0.05 < shift < 0.5


def test_fit_curve_holds_the_point_c_was_read_at():
    f = _fit_with_trap()
    f["trap"] = dict(band=14, v=0.55, f0=2.9380e9)
    assert loop.fit_curve(f, 0.55) == pytest.approx(2.9380e9)
    assert loop.fit_curve(f, 0.605) == pytest.approx(2.9476e9)
    with pytest.raises(loop.BenchError):
        loop.fit_curve(f, 0.2)
