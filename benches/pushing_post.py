"""Deterministic jitter at the LO output from the pushing deck's waveforms (rows supply_pushing, pushing_floor)."""
import os
import sys

import numpy as np

F_RIP = 20e6
V_RIP = 10e-3
# windows of benches/pushing.sp: the start-up hold ends at 20 ns, the ripple starts at 80 ns
FLOOR = (25e-9, 75e-9)
RIPPLE = (85e-9, 135e-9)


def rising_crossings(t, v):
    i = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit_tie(tc, drift=True):
    """Least-squares fit of the crossing times t_k = c0 + c1 k (+ c2 k^2) + a cos(w t_k) + b sin(w t_k).

    The parabola takes the frequency's slow drift after start-up (bias_beta's nbias still settles with
    a time constant of about 160 ns), which a single ripple period cannot tell from the sinusoid.
    Returns the TIE left after the line and the parabola, the sinusoid's amplitude and the period.
    """
    k = np.arange(tc.size, dtype=float)
    w = 2.0 * np.pi * F_RIP
    trend = [np.ones_like(k), k] + ([k * k] if drift else [])
    a = np.column_stack(trend + [np.cos(w * tc), np.sin(w * tc)])
    c, *_ = np.linalg.lstsq(a, tc, rcond=None)
    n = len(trend)
    tie = tc - a[:, :n] @ c[:n]
    return tie, float(np.hypot(c[n], c[n + 1])), float(c[1])


def fit_sine(t, v):
    w = 2.0 * np.pi * F_RIP
    tu = np.arange(t[0], t[-1], 1e-12)
    vu = np.interp(tu, t, v)
    a = np.column_stack([np.ones_like(tu), tu - tu[0], np.cos(w * tu), np.sin(w * tu)])
    c, *_ = np.linalg.lstsq(a, vu, rcond=None)
    return float(np.hypot(c[2], c[3]))


def min_crossings(win):
    """At least 1.3 GHz at the LO (or every second tank crossing) over the window."""
    return int(0.9 * (win[1] - win[0]) * 1.3e9)


def window(t, lo, hi):
    return (t >= lo) & (t <= hi)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    d = np.loadtxt(os.path.join(folder, "pushing.txt"))
    if d.ndim != 2 or d.shape[1] < 6:
        sys.exit("pushing_post: pushing.txt must hold t, lo, t, vctrl - vdd, t, tank")
    t, lo, vcv, tankd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    tc = rising_crossings(t, lo)

    sel = {}
    for name, win in (("floor", FLOOR), ("ripple", RIPPLE)):
        sel[name] = tc[window(tc, *win)]
        if sel[name].size < min_crossings(win):
            sys.exit(f"pushing_post: {sel[name].size} LO crossings in the {name} window, "
                     f"expected {min_crossings(win)} or more")

    tie, amp, per = fit_tie(sel["ripple"])
    tie_f, amp_f, _ = fit_tie(sel["floor"])
    tie_l, _, _ = fit_tie(sel["floor"], drift=False)
    _, amp_l, _ = fit_tie(sel["ripple"], drift=False)
    m = window(t, *RIPPLE)
    vamp = fit_sine(t[m], vcv[m])

    tk = rising_crossings(t, tankd)
    tk = tk[window(tk, *RIPPLE)][::2]
    if tk.size < min_crossings(RIPPLE):
        sys.exit(f"pushing_post: {tk.size} tank crossings (every second) in the ripple window")
    _, amp_t, _ = fit_tie(tk)

    print(f"crossings: {sel['ripple'].size} in the ripple window, {sel['floor'].size} in the floor window; "
          f"LO period {per * 1e12:.3f} ps")
    print(f"f_lo_fit_ghz = {1e-9 / per:.5f}")
    print(f"dj_pp_ps = {2e12 * amp:.4f}")
    print(f"tie_pp_ps = {1e12 * (tie.max() - tie.min()):.4f}")
    print(f"tie_floor_pp_ps = {1e12 * (tie_f.max() - tie_f.min()):.4f}")
    print(f"dj_floor_pp_ps = {2e12 * amp_f:.4f}")
    print(f"dj_tank_pp_ps = {2e12 * amp_t:.4f}")
    print(f"vctrl_ripple_pct = {100.0 * vamp / V_RIP:.3f}")
    # the same windows without the drift term, for comparison with earlier runs
    print(f"dj_line_pp_ps = {2e12 * amp_l:.4f}")
    print(f"tie_floor_line_pp_ps = {1e12 * (tie_l.max() - tie_l.min()):.4f}")


if __name__ == "__main__":
    main()
