"""pushing_post: deterministic jitter at the LO output from the pushing deck's waveforms (row supply_pushing).

Reads pushing.txt (wrdata: t, lo_p - lo_n, t, vctrl - vdd) from $SIGNOFF_DIR (or the folder given as the
first argument). The LO's rising zero crossings t_k (linear interpolation between time points) are fitted
by least squares as
    t_k = c0 + c1 k + a cos(w t_k) + b sin(w t_k),     w = 2 pi 20 MHz,
the line c0 + c1 k being the ideal clock (its period absorbs the mean frequency) plus the slow drift of the
floating vctrl. TIE_k = t_k - c0 - c1 k.
    dj_pp_ps         = 2 sqrt(a^2 + b^2) over the ripple window (155 .. 255 ns, two ripple periods)
    tie_pp_ps        = max - min of TIE_k over the same window (the raw TIE less the fitted line)
    tie_floor_pp_ps  = max - min of TIE_k over the floor window (90 .. 140 ns, before the ripple starts at 145 ns)
    dj_floor_pp_ps   = 2 sqrt(a^2 + b^2) of the same fit in the floor window
    vctrl_ripple_pct = 20 MHz amplitude of vctrl - vdd (fit of line + sinusoid, uniform resampling at 1 ps)
                       as a share of the 10 mV ripple (DR4: at most 6 %)
    dj_tank_pp_ps    = the same fit on every second rising zero crossing of the tank (tank_p - tank_n), over the
                       ripple window: the oscillator's own share of dj_pp_ps; the rest is the divide-by-two's and
                       the buffer's delay moving with vdd
"""
import os
import sys

import numpy as np

F_RIP = 20e6
V_RIP = 10e-3
FLOOR = (90e-9, 140e-9)      # after the varactors' gate bias has settled from start-up (tau about 20 ns)
RIPPLE = (155e-9, 255e-9)


def rising_crossings(t, v):
    i = np.nonzero((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def fit_tie(tc):
    """Least-squares line + 20 MHz sinusoid through the crossing times; TIE and the sinusoid's amplitude."""
    k = np.arange(tc.size, dtype=float)
    w = 2.0 * np.pi * F_RIP
    a = np.column_stack([np.ones_like(k), k, np.cos(w * tc), np.sin(w * tc)])
    c, *_ = np.linalg.lstsq(a, tc, rcond=None)
    tie = tc - c[0] - c[1] * k
    return tie, float(np.hypot(c[2], c[3])), float(c[1])


def fit_sine(t, v):
    w = 2.0 * np.pi * F_RIP
    tu = np.arange(t[0], t[-1], 1e-12)
    vu = np.interp(tu, t, v)
    a = np.column_stack([np.ones_like(tu), tu - tu[0], np.cos(w * tu), np.sin(w * tu)])
    c, *_ = np.linalg.lstsq(a, vu, rcond=None)
    return float(np.hypot(c[2], c[3]))


def n_min_tank(win):
    """Every second tank crossing: at least 1.3 GHz over the window, as for the LO."""
    return int(0.9 * (win[1] - win[0]) * 1.3e9)


def window(t, lo, hi):
    return (t >= lo) & (t <= hi)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    d = np.loadtxt(os.path.join(folder, "pushing.txt"))
    t, lo, vcv = d[:, 0], d[:, 1], d[:, 3]
    if d.shape[1] < 6:
        sys.exit("pushing_post: pushing.txt holds no tank column (the deck writes lo, vcv and tankd)")
    tankd = d[:, 5]
    tc = rising_crossings(t, lo)

    out = {}
    for name, (t0, t1) in (("floor", FLOOR), ("ripple", RIPPLE)):
        sel = tc[window(tc, t0, t1)]
        n_min = int(0.9 * (t1 - t0) * 1.3e9)          # at least 1.3 GHz at the LO over the window
        if sel.size < n_min:
            sys.exit(f"pushing_post: {sel.size} LO crossings in the {name} window, expected {n_min} or more")
        tie, amp, per = fit_tie(sel)
        out[name] = (tie, amp, per, sel.size)

    tie, amp, per, n = out["ripple"]
    tief, ampf, _, nf = out["floor"]
    m = window(t, *RIPPLE)
    vamp = fit_sine(t[m], vcv[m])

    print(f"crossings: {n} in the ripple window, {nf} in the floor window; LO period {per * 1e12:.3f} ps")
    print(f"f_lo_fit_ghz = {1e-9 / per:.5f}")
    print(f"dj_pp_ps = {2e12 * amp:.4f}")
    print(f"tie_pp_ps = {1e12 * (tie.max() - tie.min()):.4f}")
    print(f"tie_floor_pp_ps = {1e12 * (tief.max() - tief.min()):.4f}")
    print(f"dj_floor_pp_ps = {2e12 * ampf:.4f}")
    print(f"vctrl_ripple_pct = {100.0 * vamp / V_RIP:.3f}")
    tk = rising_crossings(t, tankd)
    tk = tk[window(tk, *RIPPLE)][::2]
    if tk.size < n_min_tank(RIPPLE):
        sys.exit(f"pushing_post: {tk.size} tank crossings (every second) in the ripple window")
    _, amp_t, _ = fit_tie(tk)
    print(f"dj_tank_pp_ps = {2e12 * amp_t:.4f}")


if __name__ == "__main__":
    main()
