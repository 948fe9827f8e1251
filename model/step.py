"""The loop's response to a reference phase step, for the model_agreement row (the loop bench's
step_error_pct).

`step_response` runs the edge-by-edge loop (model/loop.py) in lock on a channel's MASH words with a given
band, pump code and skew (the settling run's), delays every reference edge from the step on by `step`
(0.5 ns: the reference lags, as in the loop bench's settling run), and returns per reference edge the LO's
phase against the reference (eps, as benches/loop.py's phase_step_response reads the settling run), the
detector's phase error e = t_div - t_ref and the LO's frequency error.

`step_error_pct` compares two such responses: each less its mean over the 0.5 us before the step, both
averaged over `smooth`, the model interpolated onto the other's times from the step to `span` after it; the
largest difference as a share of the other's peak, in percent (model_agreement's reading).
"""

import copy

import numpy as np

from . import loop as K
from .core import T_NOM, Core
from .mash111 import NINT, mash_words, mean_ratio

F_REF = 1 / T_NOM


def step_response(blocks, chan, band, icp, sel, step=0.5e-9, words_before=432, t_after=3e-6, frac_en=True,
                  clean=False, seed=1, core=None, before=0.5e-6):
    """The loop's response to a reference phase step of `step` (s; the reference's edges come later from the
    step on). Returns a dict of arrays, one entry a reference edge:
      t    (s) the edge's time from the step;
      eps  (s) the LO's phase at the edge against the reference's: eps_k = phi(t_k) / f - k T_ref, phi in
           oscillator cycles since the run's start, f their rate over `before` ahead of the step (least squares),
           less its mean there; +step at once, back to 0 as the loop follows (benches/loop.py's
           phase_step_response reads the settling run so); the MASH's quantisation enters only through the loop's
           filter;
      e    (s) the detector's phase error t_div - t_ref of the period's pair (the MASH's quantisation in it);
      ppm  the LO's frequency error over the period.

    The run starts in lock (the filter at the lock point's vctrl, the divider's first edge near the lock offset
    of the measured pump curve, lock_point) on the MASH's first word; the step's late reference edge starts the
    period that presents the MASH's word `words_before` (432: 3 us). To compare with a transistor run, give the
    count of MASH words its logic presented before its step edge: both then run the same word sequence.
    clean=True returns the difference of this run and the same run with no step (the step's response alone,
    nonlinear pump included, free of the MASH)."""
    core = core or Core(blocks)
    n_b, n_a = int(words_before), int(round(t_after / T_NOM))
    n_ratio = mean_ratio(chan.frac) if frac_en else NINT
    f_t = 2 * F_REF * n_ratio
    v = core.osc.vctrl_for(band, f_t)
    if v is None:
        raise ValueError(f"band {band} does not reach {f_t / 1e9:.5f} GHz")
    words = mash_words(chan.frac, n_b + n_a) if frac_en else np.full(n_b + n_a, NINT)
    lock_e = lock_point(blocks, sel)
    d = core.d_ck + core.t_mmd[NINT] + core.latency_ck / (0.5 * f_t)
    th0 = NINT - 0.5 * f_t * (((lock_e - d) % T_NOM) + 1e-12)
    th0 += np.random.default_rng(seed).uniform(-0.05, 0.05)

    def run(dstep):
        S = K.new_state(theta0=th0, word=NINT, preg=NINT)
        S[K.PCYC] = NINT
        X = np.full(core.net.n, v)
        t_per = np.full(n_b + n_a, T_NOM)
        t_per[n_b - 1] += dstep            # the reference edge that starts period n_b comes `step` late
        r = core.advance(S, X, n_b + n_a, band=band, icp=icp, sel_r=sel[0], sel_d=sel[1], words=words,
                         t_per=t_per)
        t = np.concatenate(([0.0], np.cumsum(t_per[:-1])))
        t = t - t[n_b]
        phi = np.concatenate(([0.0], np.cumsum(r["cyc"][:-1])))         # at each period's reference edge
        pre = (t >= -before) & (t < 0)
        f = np.polyfit(t[pre], phi[pre], 1)[0]        # least squares: the MASH's phase at two edges would tilt it
        eps = phi / f - np.arange(t.size) * T_NOM
        eps -= eps[pre].mean()
        ppm = (r["cyc"] / (2 * n_ratio * t_per / T_NOM) - 1) * 1e6
        return dict(t=t, eps=eps, e=r["pherr"], ppm=ppm)

    out = run(step)
    if clean:
        ref = run(0.0)
        for k in ("eps", "e", "ppm"):
            out[k] = out[k] - ref[k]
    return out


def lock_point(blocks, sel):
    """The divider edge's lock offset e (s) in skew state `sel`: where the measured pump curve's charge crosses zero
    (the crossing nearest the skew's nominal +tau2, 0 or -tau2), or that nominal offset without a curve. The run
    starts there, so no phase error of its own decays through the loop's slow zero into the step's response."""
    nominal = {(0, 1): blocks.pfd.tau2, (1, 0): -blocks.pfd.tau2}.get(tuple(sel), 0.0)
    c = blocks.pump.curve.get(f"{sel[0]}{sel[1]}")
    if not c:
        return nominal
    c = np.asarray(sorted(c), float)
    e, q = c[:, 0], c[:, 1]
    k = np.nonzero(np.diff(np.sign(q)) != 0)[0]
    if k.size == 0:
        return nominal
    z = e[k] - q[k] * (e[k + 1] - e[k]) / (q[k + 1] - q[k])
    return float(z[np.argmin(np.abs(z - nominal))])


def with_fit(blocks, band, vctrl, f_osc, t_fdiv=None, c_vctrl=None):
    """A copy of `blocks` whose oscillator in `band` is the given static curve (vctrl levels, f_osc in Hz)
    and, if given, whose divider delay from ck to fdiv is t_fdiv for every ratio (the settling run's
    behavioural divider) and whose varactor capacitance on vctrl is c_vctrl: the model of the loop bench's
    settling run, whose pump, detector and filter are the corner's transistors (the blocks' own)."""
    b = copy.deepcopy(blocks)
    other = [p for p in b.osc.points if int(p[0]) != band]
    b.osc.points = other + [[band, float(v), float(f)] for v, f in zip(vctrl, f_osc)]
    if t_fdiv is not None:
        b.div.t_div2, b.div.t_cml2cmos = 0.0, 0.0
        b.div.t_mmd = {str(r): float(t_fdiv) for r in range(4, 16)}
        b.div.latency_ck = 0
    if c_vctrl is not None:
        b.filt.c_var = float(c_vctrl)
        b.osc.c_var = []
    return b


def _smooth(t, y, width):
    dt = np.median(np.diff(t))
    n = max(1, int(round(width / dt)))
    k = np.ones(n) / n
    return np.convolve(y, k, mode="same"), n


def step_error_pct(t_model, e_model, t_ref, e_ref, smooth=50e-9, span=2e-6, before=0.5e-6):
    """Largest difference of two step responses (t from the step, s) as a share of the reference one's
    peak (%), each less its mean over `before` ahead of the step and averaged over `smooth`."""
    def prep(t, e):
        t, e = np.asarray(t, float), np.asarray(e, float)
        ok = np.isfinite(e)
        t, e = t[ok], e[ok]
        pre = (t >= -before) & (t < 0)
        if pre.sum() < 3:
            raise ValueError("fewer than 3 points before the step")
        e = e - e[pre].mean()
        es, n = _smooth(t, e, smooth)
        keep = (t >= t[0] + smooth) & (t <= t[-1] - smooth)
        return t[keep], es[keep]

    tm, em = prep(t_model, e_model)
    tr, er = prep(t_ref, e_ref)
    w = (tr >= 0) & (tr <= span) & (tr >= tm[0]) & (tr <= tm[-1])
    if w.sum() < 10:
        raise ValueError("the responses overlap on fewer than 10 points after the step")
    diff = np.interp(tr[w], tm, em) - er[w]
    return float(100 * np.max(np.abs(diff)) / np.max(np.abs(er[w])))


def model_agreement(blocks, chan, band, icp, sel, t_x, eps_x, words_before, step=0.5e-9, smooth=50e-9,
                    span=2e-6, core=None, clean=True):
    """model_agreement's figure for a transistor run's step response (t_x from its step, eps_x its LO phase
    against the reference as benches/loop.py's phase_step_response reads it): the model's eps on the same
    band, code, skew and MASH words (`words_before` of them ahead of the step edge), then step_error_pct.
    clean=True (the loop bench's reading) takes the model's response as its run with the step less the same run
    without it: the model starts in lock on the MASH's first word, and the loop's first periods from there (the
    MASH's start from reset, in (1,0) a first divider edge paired with the reference edge before it) leave a
    transient that the slow zero has not cleared 1.4 us later (about 0.05 ns of drift over the next 2 us, 10 % of
    the peak, in the ff_cold and tt runs of the bench); the transistor run's own start is an acquisition from
    600 ppm off lock, which the model does not repeat. Returns (pct, the model's response dict)."""
    t_after = float(np.max(t_x)) + 4 * smooth
    r = step_response(blocks, chan, band, icp, sel, step=step, words_before=words_before, t_after=t_after,
                      core=core, clean=clean)
    return step_error_pct(r["t"], r["eps"], t_x, eps_x, smooth=smooth, span=span), r
