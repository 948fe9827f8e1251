"""The trapezoidal rule's frequency error in an oscillator's transient, taken out from the run's own time points.

The trapezoidal rule runs a harmonic oscillator at (2 / h) atan(omega h / 2), slow by (omega h)^2 / 12 for a
step h. Over a window of varying steps the frequency reads low by c e, with

    e = omega^2 sum(h^3) / (12 sum(h))

and c near 1 for a linear tank. c is fitted once a run from one point read at two steps (the run's own, near 50
points a cycle, and 200); every other reading of that run is then corrected as f / (1 - c e) with its own e.
Over the LC chain's band array c runs from 0.99 to 1.22 at tt (benches/design/trap_spread.py), so the run's c
leaves (c - c_run) e at each point. The model holds only while tmax sets the step: steps cut by the
truncation control follow the waveform and leave more.
"""
from pathlib import Path

import numpy as np

from benches.lib.spice_raw import crossings, read_raw

C_RANGE = (0.5, 3.0)      # a fitted c outside this is a broken reading, not a step error
FINE_PPC = 200            # the fit's fine step, points a cycle at the band's top
MIN_CROSSINGS = 7         # a reading needs this many rising zero crossings (band 31 at ss_hot gives 7 in 3 ns)


def step_term(t, a, b, f):
    """e of the time points t in [a, b] for an oscillator near f (Hz)."""
    t = np.asarray(t, dtype=float)
    tt = t[(t >= a) & (t <= b)]
    h = np.diff(tt)
    if h.size < 10 or not np.all(h > 0):
        raise ValueError(f"step_term: {h.size} usable steps in {a:.4e}..{b:.4e} s")
    w = 2 * np.pi * f
    return float(w ** 2 * np.sum(h ** 3) / (12 * np.sum(h)))


def fit_c(f_coarse, e_coarse, f_fine, e_fine):
    """c and the step-free frequency from one point read at a coarse and a fine step: f = f0 (1 - c e)."""
    if not e_coarse > 1.5 * e_fine > 0:
        raise ValueError(f"fit_c: the two steps are too alike (e {e_coarse:.3e} against {e_fine:.3e})")
    r = f_coarse / f_fine
    c = (1 - r) / (e_coarse - r * e_fine)
    if not C_RANGE[0] <= c <= C_RANGE[1]:
        raise ValueError(f"fit_c: c = {c:.3f} outside {C_RANGE} (f {f_coarse:.6e} / {f_fine:.6e} Hz)")
    return float(c), float(f_fine / (1 - c * e_fine))


def correct(f, e, c):
    """The frequency read at step term e, with the step's error taken out."""
    return float(f / (1 - c * e))


def error_ppm(e, c):
    """The step's error of a reading in ppm (negative: the run reads low)."""
    return float(-1e6 * c * e / (1 - c * e))


def tank_reading(t, vd, a, b):
    """f_osc from the tank's rising zero crossings in [a, b] (whole cycles, as chain_fit reads it) and the step
    term of the time points over those cycles."""
    x = crossings(t, vd, 0.0)
    x = x[(x >= a) & (x <= b)]
    if x.size < MIN_CROSSINGS:
        raise ValueError(f"tank_reading: {x.size} cycles in {a * 1e9:.2f}..{b * 1e9:.2f} ns")
    f = (x.size - 1) / (x[-1] - x[0])
    return float(f), step_term(t, x[0], x[-1], f)


def read_curves(run_dir, header, netlist, points, tag, t_settle, t_read, ppc=None, vdd=None):
    """chain_fit.curves() with each point's step term, read from the raw file it wrote for that point.
    Returns (f, e, ladder); f is curves' own reading, checked against the raw file's."""
    from benches.lib import chain_fit     # chain_fit imports this module

    ppc = chain_fit.PTS_CYCLE if ppc is None else ppc
    f, ladder = chain_fit.curves(run_dir, header, netlist, points, tag=tag, ppc=ppc, t_settle=t_settle,
                                 t_read=t_read, vdd=vdd)
    e = []
    for i, f_curve in enumerate(f):
        raw = read_raw(Path(run_dir).resolve() / f"{tag}_{i:03d}.raw")
        f_raw, term = tank_reading(raw["time"], raw["v(tank_p)"] - raw["v(tank_n)"], t_settle, t_settle + t_read)
        if abs(f_raw / f_curve - 1) > 1e-9:
            raise ValueError(f"read_curves: {tag}_{i:03d}.raw reads {f_raw:.6e} Hz against curves' {f_curve:.6e}")
        e.append(term)
    return np.asarray(f), np.asarray(e), ladder


def fit_run(run_dir, header, netlist, point, f_coarse, e_coarse, t_settle, t_read, tag="trap_fit", vdd=None):
    """The run's c: `point` (band, vctrl), already read at the run's own step (f_coarse, e_coarse), read again
    at FINE_PPC points a cycle with the same start-up and window. Returns (c, f0, e_fine)."""
    f, e, _ = read_curves(run_dir, header, netlist, [point], tag, t_settle, t_read, ppc=FINE_PPC, vdd=vdd)
    c, f0 = fit_c(f_coarse, e_coarse, f[0], e[0])
    return c, f0, float(e[0])
