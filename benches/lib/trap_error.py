"""The trapezoidal rule's frequency error in an oscillator's transient, taken out from the run's own time points.

The trapezoidal rule runs a harmonic oscillator at (2 / h) atan(omega h / 2), slow by (omega h)^2 / 12 for a
step h. Over a window of varying steps the frequency reads low by c e, with

    e = omega^2 sum(h^3) / (12 sum(h))

and c near 1 for a linear tank (about 1.2 for the LC chain, whose harmonics see larger phase steps). c is
fitted once a run from one point read at two steps (50 and 200 points a cycle); every other reading of that
run is then corrected as f / (1 - c e) with its own e.
"""
import numpy as np

C_RANGE = (0.5, 3.0)      # a fitted c outside this is a broken reading, not a step error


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
