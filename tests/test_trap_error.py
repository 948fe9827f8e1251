"""benches/lib/trap_error.py: the trapezoidal rule's error on a linear LC tank of known frequency."""
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.lib.spice_raw import crossings, read_raw
from benches.lib.trap_error import correct, error_ppm, fit_c, step_term, tank_reading

F0 = 1 / (2 * np.pi * np.sqrt(1e-9 * 2.9e-12))      # 1 nH, 2.9 pF: 2.955 GHz


def test_step_term_uniform():
    n = 50
    t = np.arange(0, 2e-9, 1 / (n * F0))
    assert step_term(t, 0, 2e-9, F0) == pytest.approx((2 * np.pi / n) ** 2 / 12, rel=1e-9)


def test_step_term_garbled():
    with pytest.raises(ValueError):
        step_term(np.array([0.0, 1e-12, 2e-12]), 0, 1e-9, F0)
    with pytest.raises(ValueError):
        step_term(np.array([0.0, 2e-12, 1e-12] * 10), 0, 1e-9, F0)


def test_tank_reading_sine():
    """A sine sampled at 40 points a cycle for 4 ns, then 80: the frequency over whole cycles in the window and
    the step term of the time points inside those cycles only."""
    f = 2.9e9
    t = np.concatenate([np.arange(0, 4e-9, 1 / (40 * f)), np.arange(4e-9, 8e-9, 1 / (80 * f))])
    vd = 0.6 * np.sin(2 * np.pi * f * t + 0.3)
    got, e = tank_reading(t, vd, 0.2e-9, 3.9e-9)
    assert got == pytest.approx(f, rel=1e-5)
    assert e == pytest.approx((2 * np.pi / 40) ** 2 / 12, rel=0.02)
    got, e = tank_reading(t, vd, 4.2e-9, 7.9e-9)
    assert e == pytest.approx((2 * np.pi / 80) ** 2 / 12, rel=0.02)
    got2, _ = tank_reading(t, 0.6 * np.sin(2 * np.pi * 2 * f * t), 4.2e-9, 7.9e-9)
    assert got2 == pytest.approx(2 * f, rel=1e-5)


def test_tank_reading_too_few_cycles():
    f = 2.9e9
    t = np.arange(0, 8e-9, 1 / (50 * f))
    with pytest.raises(ValueError):
        tank_reading(t, np.sin(2 * np.pi * f * t), 0, 2e-9)
    with pytest.raises(ValueError):
        tank_reading(t, np.zeros_like(t), 0, 8e-9)


def test_fit_recovers_c_both_orders():
    f0, c = 2.944e9, 1.22
    e1, e2 = (2 * np.pi / 50) ** 2 / 12, (2 * np.pi / 200) ** 2 / 12
    got = fit_c(f0 * (1 - c * e1), e1, f0 * (1 - c * e2), e2)
    assert got == pytest.approx((c, f0), rel=1e-9)
    with pytest.raises(ValueError):               # fine and coarse swapped
        fit_c(f0 * (1 - c * e2), e2, f0 * (1 - c * e1), e1)
    assert correct(f0 * (1 - c * e1), e1, c) == pytest.approx(f0, rel=1e-12)
    assert error_ppm(e1, c) == pytest.approx(-1e6 * c * e1 / (1 - c * e1))


def test_fit_rejects_nonsense():
    e1, e2 = 1.3e-3, 0.08e-3
    with pytest.raises(ValueError):               # the fine step reads lower: no step error
        fit_c(2.95e9, e1, 2.94e9, e2)


def _lc(tmp, ppc):
    deck = tmp / f"lc{ppc}.sp"
    h = 1 / (ppc * F0)
    deck.write_text(f"""* LC tank, trap at {ppc} points a cycle
l1 a 0 1n
c1 a 0 2.9p ic=0.5
.options method=trap maxord=2 reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1e6
.tran {h:.6e} 10n 0 {h:.6e} uic
.control
set num_threads=1
run
write lc{ppc}.raw v(a)
.endc
.end
""")
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout[-2000:]
    raw = read_raw(tmp / f"lc{ppc}.raw")
    e = crossings(raw["time"], raw["v(a)"], 0.0)
    e = e[(e > 1e-9) & (e < 9.5e-9)]
    f = (e.size - 1) / (e[-1] - e[0])
    return f, step_term(raw["time"], e[0], e[-1], f)


def test_linear_tank_in_ngspice(tmp_path: Path):
    """The known answer: c = 1 for a linear tank, and the corrected frequency is the tank's own."""
    fc, ec = _lc(tmp_path, 30)
    ff, ef = _lc(tmp_path, 120)
    assert fc < ff < F0
    c, f0 = fit_c(fc, ec, ff, ef)
    assert c == pytest.approx(1.0, abs=0.05)
    assert f0 == pytest.approx(F0, rel=30e-6)
    assert correct(fc, ec, c) == pytest.approx(F0, rel=30e-6)


def _write_raw(path, vectors):
    names = list(vectors)
    n = len(vectors[names[0]])
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {n}", "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def _tank(f, ppc, t_end=8e-9):
    t = np.arange(0, t_end, 1 / (ppc * f))
    return t, 0.3 * np.sin(2 * np.pi * f * t), -0.3 * np.sin(2 * np.pi * f * t)


def test_read_curves_takes_each_points_own_step(tmp_path, monkeypatch):
    """read_curves gives curves' frequencies with the step term of each point's own raw file, and refuses a raw
    file that does not hold the reading curves returned."""
    from benches.lib import chain_fit, trap_error

    f_pts, ppc_pts = [2.9e9, 3.1e9], [40, 80]

    def fake_curves(run_dir, header, netlist, points, tag, ppc, t_settle, t_read, vdd=None):
        for i, (f, n) in enumerate(zip(f_pts, ppc_pts)):
            t, vp, vn = _tank(f, n)
            _write_raw(run_dir / f"{tag}_{i:03d}.raw", {"time": t, "v(tank_p)": vp, "v(tank_n)": vn})
        return np.array(f_pts), (0.4, 0.6, 0.8)

    monkeypatch.setattr(chain_fit, "curves", fake_curves)
    f, e, ladder = trap_error.read_curves(tmp_path, "h", "n", [(0, 0.3), (0, 0.9)], "x", 4e-9, 4e-9)
    assert list(f) == f_pts and ladder == (0.4, 0.6, 0.8)
    assert e == pytest.approx([(2 * np.pi / n) ** 2 / 12 for n in ppc_pts], rel=0.02)

    # curves says one thing, the raw file another
    monkeypatch.setattr(chain_fit, "curves", lambda *a, **k: (np.array([2.9e9, 3.1e9 * 1.001]), None))
    with pytest.raises(ValueError):
        trap_error.read_curves(tmp_path, "h", "n", [(0, 0.3), (0, 0.9)], "x", 4e-9, 4e-9)


def test_tuning_bisection_probe_returns_its_own_step_term(tmp_path, monkeypatch):
    """A bisection probe hands back f_osc from fdiv and the step term over its fdiv periods, so cover_low read
    there is corrected like the end runs."""
    from benches import tuning
    from benches.lib import chain_fit

    f_osc, ppc = 2.7e9, 50
    t_end = tuning.T_CHAIN_SETTLE + 30e-9
    t = np.arange(0, t_end, 1 / (ppc * f_osc))
    fdiv = 1.2 * (np.sin(2 * np.pi * f_osc / (2 * tuning.P_FIX) * t) > 0)

    def fake_chain(run_dir, header, netlist, vdd, band, vctrl, ratio, tag, t_settle, t_read, t_ramp):
        _write_raw(run_dir / f"{tag}.raw", {"time": t, "v(fdiv)": fdiv})
        return dict(counts=[ratio] * 4, f_fdiv=f_osc / (2 * ratio))

    monkeypatch.setattr(chain_fit, "chain", fake_chain)
    f, e = tuning.bisect_run(tmp_path, "h", "n", 1.2, "tt", 20, 0.3)
    assert f == pytest.approx(f_osc)
    assert e == pytest.approx((2 * np.pi / ppc) ** 2 / 12, rel=0.02)

    monkeypatch.setattr(chain_fit, "chain", lambda *a, **k: dict(counts=[7, 8, 7], f_fdiv=1e8))
    assert tuning.bisect_run(tmp_path, "h", "n", 1.2, "tt", 20, 0.3) is None
