"""The oscillator's frequency noise from its gate bias and the filter's resistors (model/noise.py), and the
model bench's gate-gain solve.

    python3 -m pytest tests/test_model_fm.py
"""
import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model as mb             # noqa: E402
from model import noise                     # noqa: E402
from model.blocks import Blocks, Filter     # noqa: E402
from model.core import Core                 # noqa: E402
from model.linear import open_loop          # noqa: E402
from model.standin import standin_blocks    # noqa: E402

KT4 = 4 * noise.K_BOLTZMANN * (27 + 273.15)


def rc_filter(r3=3e3, c3=1e-12):
    """R3 and C3 alone at vctrl: vcp held by a huge C2, R1 and C1 a short to it, no replica."""
    return Filter(r1=1e-3, c1=1e-6, c2=1.0, r3=r3, c3=c3, c_var=0.0)


def test_vctrl_noise_of_one_rc_is_4ktr_low_passed():
    f = np.array([1e6, 53e6, 1e9])
    s = noise.vctrl_noise(rc_filter(), 0.0, 27.0, f)
    want = KT4 * 3e3 / (1 + (2 * np.pi * f * 3e3 * 1e-12) ** 2)
    assert s == pytest.approx(want, rel=1e-3)


def test_vctrl_noise_integrates_to_kt_over_c():
    f = np.logspace(3, 12, 4000)
    s = noise.vctrl_noise(rc_filter(r3=10e3, c3=0.5e-12), 0.0, 27.0, f)
    assert np.trapezoid(s, f) == pytest.approx(KT4 / 4 / 0.5e-12, rel=0.02)


def test_vctrl_noise_counts_the_temperature_and_the_varactors():
    f = np.array([100e6])
    cold = noise.vctrl_noise(rc_filter(), 0.0, -40.0, f)
    hot = noise.vctrl_noise(rc_filter(), 0.0, 85.0, f)
    assert hot / cold == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-6)
    loaded = noise.vctrl_noise(rc_filter(), 1e-12, 27.0, f)
    assert loaded < 0.5 * noise.vctrl_noise(rc_filter(), 0.0, 27.0, f)


def with_gates(blocks, s_a, s_b, s_ab, k_a, k_b):
    b = copy.deepcopy(blocks)
    fs = [1e3, 1e6, 1e8]
    b.noise.gate_psd = {"a": [[x, s_a] for x in fs], "b": [[x, s_b] for x in fs], "ab": [[x, s_ab] for x in fs]}
    b.noise.gate_band = 16
    b.noise.gate_gain = [[b.osc.vctrl_min, k_a, k_b], [b.osc.vctrl_max, k_a, k_b]]
    return b


def test_gate_term_adds_the_groups_with_their_cross_spectrum():
    base = standin_blocks()
    s_a, s_b = (20e-9) ** 2, (80e-9) ** 2
    k_a, k_b = -30e6, -40e6
    v = 0.5 * (base.osc.vctrl_min + base.osc.vctrl_max)
    f = np.array([1e5, 1e6])
    core0 = Core(base)
    vctrl_only, _ = noise.freq_psd(core0, 16, v, f)
    for rho in (1.0, 0.0, -1.0):
        b = with_gates(base, s_a, s_b, rho * np.sqrt(s_a * s_b), k_a, k_b)
        s_f, parts = noise.freq_psd(Core(b), 16, v, f)
        want = (k_a * np.sqrt(s_a)) ** 2 + (k_b * np.sqrt(s_b)) ** 2 + 2 * rho * k_a * k_b * np.sqrt(s_a * s_b)
        assert parts["gate"] == pytest.approx(np.full(2, want), rel=1e-6), rho
        assert s_f - vctrl_only == pytest.approx(parts["gate"], rel=1e-6)


def test_gate_gains_scale_with_the_band():
    b = with_gates(standin_blocks(), 1e-16, 1e-16, 0.0, -30e6, -40e6)
    core = Core(b)
    v = 0.5 * (b.osc.vctrl_min + b.osc.vctrl_max)
    k16 = noise.gate_gains(core, 16, v)
    k0 = noise.gate_gains(core, 0, v)
    ratio = core.osc.kvco(0, v) / core.osc.kvco(16, v)
    assert k16 == pytest.approx((-30e6, -40e6))
    assert k0 == pytest.approx((-30e6 * ratio, -40e6 * ratio))


def test_fm_part_is_phase_noise_over_f_squared_shaped_by_the_loop():
    b = with_gates(standin_blocks(), (50e-9) ** 2, (50e-9) ** 2, 0.0, -40e6, 0.0)
    core = Core(b)
    v = 0.5 * (b.osc.vctrl_min + b.osc.vctrl_max)
    f = np.array([3e4, 1e6, 5e6])
    dev, info = noise.device_psd(core, 16, 20, "01", v, f)
    T, _ = open_loop(core, 16, 20, v, "01", f)
    s_f, _ = noise.freq_psd(core, 16, v, f)
    f_osc = info["n"] * noise.F_REF
    want = np.abs(1 / (1 + T)) ** 2 * s_f / f ** 2 / (2 * np.pi * f_osc) ** 2
    assert dev["fm"] == pytest.approx(want, rel=1e-9)
    # far inside the loop the term is suppressed, near the crossover it is not
    free = s_f / f ** 2 / (2 * np.pi * f_osc) ** 2
    assert dev["fm"][0] < 0.05 * free[0] and dev["fm"][2] > 0.5 * free[2]


def test_old_blocks_load_and_a_garbled_gate_field_fails():
    b = Blocks.load(ROOT / "tests/cases/blocks_tt.json")
    assert b.noise.gate_psd == {} and b.noise.gate_gain == []
    core = Core(b)
    v = 0.5 * (b.osc.vctrl_min + b.osc.vctrl_max)
    f = np.array([1e6])
    s_f, parts = noise.freq_psd(core, 16, v, f)
    assert set(parts) == {"vctrl"} and s_f[0] > 0
    bad = with_gates(b, 1e-16, 1e-16, 0.0, -1e6, -1e6)
    bad.noise.gate_gain = [[0.5, -1e6]]
    with pytest.raises(ValueError, match="gate_gain"):
        noise.freq_psd(Core(bad), 16, v, f)
    bad.noise.gate_gain = [[0.5, -1e6, -1e6]]
    del bad.noise.gate_psd["ab"]
    with pytest.raises(ValueError, match="gate_psd"):
        noise.freq_psd(Core(bad), 16, v, f)


def test_bench_solves_the_two_gains_from_the_steps():
    k_a, k_b = -25e6, -45e6
    d = mb.GATE_DV
    base = (2.9e9, 1.09, 0.73)
    step_a = (base[0] + (k_a + k_b) * d, base[1] + d, base[2] + d)
    step_b = (base[0] + k_a * d / 4 + k_b * d, base[1] + d / 4, base[2] + d)
    assert mb.solve_gate_gains([base, step_a, step_b]) == pytest.approx((k_a, k_b), rel=1e-6)
    with pytest.raises(mb.BenchError, match="alike"):
        mb.solve_gate_gains([base, step_a, step_a])
    with pytest.raises(mb.BenchError):
        mb.solve_gate_gains([base, step_a])
    with pytest.raises(mb.BenchError):
        mb.solve_gate_gains([base, step_a, (np.nan, 1.0, 1.0)])


def test_gate_noise_template_fills():
    text = mb.fill("model_gatenoise.sp", HEADER="h.sp", NETLIST="n.sp", COIL="c.sp", BAND=16, VCTRL="0.6",
                   BANDBITS="", FLO="1e3", FHI="1e8")
    assert "@" not in text and "noise v(na,nb)" in text and "set num_threads=1" in text
