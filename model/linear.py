"""The linear loop in every band after trim: crossover and phase margin.

Open loop, time error at the detector to time error of the divider's edge (lo_synth architecture, Loop,
calibration and budgets; benches/design/loop_ac.py):

    T(f) = Kpd Kvco Zc(f) / (N j 2 pi f) exp(-j pi f T_ref)

Kpd = dQ/de at the lock point (the measured pump curve of the skew state in use, scaled to the trimmed code,
times the gain measured with the pump's replica free against the held curve's, Pump.free_gain; the mean
current is Kpd e / T_ref), Kvco = df_osc/dvctrl of the band at the lock point (model/osc.py), N =
f_osc / f_ref, Zc = vctrl / I for a current into vcp (model/filt.py's network, the varactors' capacitance at
the lock point from Blocks.osc.c_var), the half-period delay of the sampled detector.

Trim (DR3), as rtl/trim.sv and rtl/seq.sv compute it (trim_setting): the code that holds

    (20 + code) d = K_TRIM,   d = f(vhi) - f(vlo)                   lock point in the ladder's inner half
                              d = 2 |f(end) - f(vmid)|               lock point in the outer quarter at `end`
                                                                      (within a quarter of the ladder's range
                                                                      of vlo or vhi)

f at the oscillator. The tuning gain of the MOS varactors is not flat across the window: it peaks near vmid
at tt and ff_cold and falls across the window at ss_hot, by up to 1.5 x from the middle to a quarter point, so
a lock point in an outer quarter takes the gain of the half of the ladder that holds it, not the whole
ladder's (doc/failures.md, bandwidth at ff_cold). The sequencer reads the lock point's place as the band
search ends, from the band's count at vmid and its table entry; the tune then counts vlo and vhi (inner) or
vmid and that end (outer), 2^8 reference periods each, as the whole ladder was counted before. The power-up
table holds the whole ladder's code (vlo and vhi, 2^9 periods). K_TRIM (register TRIMK) is centred on the
three corners' spread (1.76 GHz, up from the first rule's 1.711). The counts are the lambda counts of
rtl/lowin.sv (lam_count): a half ladder is 11 to 15 counts over 2^8 periods, too few for whole counts; the
rows read each count as it reads on average over the LO's start phase, and the *_count1 figures with each
chord at its extremes over the start phases.

Lock points: DR12 keeps a lock point a quarter of its band's range from each window edge, so a band's lock
points lie in the middle half of the pump's window; each band is evaluated at N_POINTS lock points spread
evenly from w_lo + q to w_hi - q (q a quarter of the window; the middle and both ends among them), each with
the code the rule gives there and the skew the sequencer picks there (DR8: (0,1), the divider lagging, whose
one-sided charge raises vcp, below vmid; (1,0) above).
"""

import numpy as np

from .core import Core
from .filt import Network
from .osc import N_BANDS

F_REF = 144e6
T_REF = 1 / F_REF
K_TRIM = 1.76e9                     # Hz: (20 + code) d, the rule's constant (register TRIMK 6258 over 1024 periods)
LOCK_SPAN = 1.38e-9                 # the MASH's phase error, under 2 LO periods (architecture, Frequency plan)
K_TUNE = 8                          # a tune's windows, 2^8 reference periods (register WRETRIM)
K_FILL = 9                          # the power-up table's windows (register WTRIM)
K_SEARCH = 6                        # the band search's windows (register WSEARCH)
LAM_BITS = 4                        # fractional bits of a lambda count (rtl/lowin.sv)
N_PHASES = 32                       # start phases a count is read at (its mean, its extremes)
ZONE_ERR = 8                        # lambda LSBs (half a count): the search's vmid count over 2^6 periods, off
                                    # by a few tenths of a count away from the LO frequencies near multiples of
                                    # f_ref / q (lam_reading), moves the outer quarters' boundary
N_POINTS = 13                       # lock points a band, w_lo + q to w_hi - q


def lam_count(f_osc, k, theta=0.0):
    """rtl/lowin.sv's lambda count of ck = f_osc / 2 over 2^k reference periods, four fractional bits: phi_j
    the whole ck cycles from the window's first sample to sample j (theta: ck's phase there, in cycles),
    lambda = sum(phi_j, j = M..2M-1) - sum(phi_j, j = 0..M-1) = M^2 f / (2 f_ref) for a steady f, M = 2^(k-1),
    read as the count over 2^k periods times 16: lambda >> (k - 6)."""
    w = 1 << k
    m = w >> 1
    j = np.arange(w)
    phi = np.floor(f_osc / 2 * T_REF * j + theta) - np.floor(theta)
    lam = int(phi[m:].sum() - phi[:m].sum())
    return lam >> (k - 6) if k >= 6 else lam << (6 - k)


def lam_reading(f_osc, k):
    """(mean, least, greatest) of the lambda count over N_PHASES start phases: the count as it reads on average
    (rounded to its last bit) and its extremes. Where f_osc / 2 lies near a multiple of f_ref (or of f_ref / 2,
    f_ref / 3, ...) the sampled phase hardly moves within the window and the extremes reach a count or more
    either way; elsewhere a few tenths."""
    c = [lam_count(f_osc, k, th) for th in np.arange(N_PHASES) / N_PHASES]
    return int(round(np.mean(c))), min(c), max(c)


def target16(f_t, k):
    """The channel's target in lambda counts over 2^k periods (rtl/lo_ctrl_pkg.sv, target_lam)."""
    return int(round(f_t / 2 * T_REF * (1 << (k + LAM_BITS))))


def k16(trim_k, k):
    """The rule's constant in lambda counts over 2^k periods: trim_k (over 1024 periods, whole counts) x 2^(k-6)."""
    return trim_k << (k - 6) if k >= 6 else trim_k >> (6 - k)


def rule_code(d, k, trim_k):
    """(code, out of range) as rtl/trim.sv's division: round(K16 / d) - 20, d in lambda counts over 2^k."""
    if d <= 0:
        return 127, True
    kk = k16(trim_k, k)
    raw = (2 * kk + d) // (2 * d) - 20
    return int(np.clip(raw, 0, 127)), not 0 <= raw <= 127


def trim_k_of(k_trim):
    """Register TRIMK for a rule constant k_trim (Hz, at the oscillator): K_TRIM / 2 x 1024 / f_ref."""
    return int(round(k_trim / 2 * 1024 * T_REF))


def outer_quarter(c_t, c_mid, code_tab, k, trim_k):
    """The sequencer's reading of a lock point's place (rtl/seq.sv): in an outer quarter of the ladder when
    4 |C_t - C(vmid)| (20 + code) > K16, C(vmid) the search's count of the band, code the table's entry (its
    whole-ladder code, so K16 / (20 + code) stands for C(vhi) - C(vlo)), all over the search's 2^k periods."""
    return 4 * abs(c_t - c_mid) * (20 + code_tab) > k16(trim_k, k)


def trim_setting(core, band, v_lock=None, k_trim=K_TRIM, reading="mean"):
    """The pump code the logic sets for a lock point at `v_lock` in `band`, as rtl/trim.sv and rtl/seq.sv
    compute it from lambda counts:
    - the table's code (power-up fill): C(vlo), C(vhi) over 2^K_FILL periods, d = C(vhi) - C(vlo);
    - the lock point's place from the search's count at vmid over 2^K_SEARCH periods (outer_quarter);
    - inner half: the tune counts vlo and vhi over 2^K_TUNE periods, d = C(vhi) - C(vlo);
      outer quarter: vmid and the end on the target's side, d = 2 |C(end) - C(vmid)|;
    - code = round(K16 / d) - 20 (rule_code), trim_k from k_trim.
    reading: "mean" each count as it reads on average over the start phases; "low" / "high" the chord d at its
    least / greatest over the two windows' start phases (the counter's sampling at its worst either way), and
    the search's vmid count ZONE_ERR below / above its mean (a lock point near the boundary read either way).
    v_lock None: the table's code. Returns dict(code, saturated, outer, code_tab)."""
    b = core.blocks.bias
    tk = trim_k_of(k_trim)
    f = {lv: float(core.osc.f(band, v)) for lv, v in (("lo", b.vlo), ("mid", b.vmid), ("hi", b.vhi))}
    tab = {lv: lam_reading(f[lv], K_FILL) for lv in ("lo", "hi")}
    code_tab, sat_tab = rule_code(tab["hi"][0] - tab["lo"][0], K_FILL, tk)
    if v_lock is None:
        return dict(code=code_tab, saturated=sat_tab, outer=False, code_tab=code_tab)
    f_t = float(core.osc.f(band, v_lock))
    c_mid_s = lam_reading(f["mid"], K_SEARCH)[0] + {"mean": 0, "low": -ZONE_ERR, "high": ZONE_ERR}[reading]
    outer = outer_quarter(target16(f_t, K_SEARCH), c_mid_s, code_tab, K_SEARCH, tk)
    if outer:
        near, far, scale = "mid", ("hi" if f_t > f["mid"] else "lo"), 2
    else:
        near, far, scale = "lo", "hi", 1
    cn, cf = lam_reading(f[near], K_TUNE), lam_reading(f[far], K_TUNE)
    sgn = 1 if f[far] >= f[near] else -1
    d = {"mean": sgn * (cf[0] - cn[0]),
         "low": min(sgn * (cf[1] - cn[2]), sgn * (cf[2] - cn[1])),
         "high": max(sgn * (cf[1] - cn[2]), sgn * (cf[2] - cn[1]))}[reading]
    code, sat = rule_code(scale * d, K_TUNE, tk)
    return dict(code=code, saturated=sat, outer=outer, code_tab=code_tab)


def trim_code(core, band, k_trim=K_TRIM, v_lock=None, reading="mean"):
    """(code, out of range): trim_setting's code for a lock point at v_lock (None: the table's code)."""
    t = trim_setting(core, band, v_lock, k_trim, reading)
    return t["code"], t["saturated"]


def skew_for(core, v_lock):
    """DR8 as the sequencer reads it: a lock point below vmid (the band's count at vmid above the target) takes
    (0,1), whose one-sided charge raises vcp; above vmid, (1,0)."""
    return (0, 1) if v_lock < core.blocks.bias.vmid else (1, 0)


def lock_point_e(core, state, code):
    """The phase error where the state's charge is zero, nearest the state's nominal lock point."""
    pfd = core.blocks.pfd
    nominal = {"00": 0.0, "11": 0.0, "01": pfd.tau2, "10": -pfd.tau2}[state]
    e, q = core.q_curve(state, code)
    k = np.nonzero(np.diff(np.sign(q)))[0]
    if k.size == 0:
        return nominal
    roots = e[k] - q[k] * (e[k + 1] - e[k]) / (q[k + 1] - q[k])
    return float(roots[np.argmin(np.abs(roots - nominal))])


def pump_gain(core, state, code, e0=None, span=0.5e-9):
    """Kpd = dQ/de (A s / s = A) at the lock point: a straight line through the curve over e0 +- span, times the
    state's free gain (Pump.free_gain, 1 where not measured)."""
    if e0 is None:
        e0 = lock_point_e(core, state, code)
    e, q = core.q_curve(state, code)
    m = (e >= e0 - span) & (e <= e0 + span)
    free = float((core.blocks.pump.free_gain or {}).get(state, 1.0))
    if m.sum() < 2:
        return float(np.interp(e0, e[:-1], np.diff(q) / np.diff(e))) * free
    return float(np.polyfit(e[m], q[m], 1)[0]) * free


def open_loop(core, band, code, v_lock, state, f):
    osc = core.osc
    kvco = float(osc.kvco(band, v_lock))
    n = float(osc.f(band, v_lock)) / F_REF
    net = Network(core.blocks.filt, cvar=osc.cvar_at(v_lock, core.blocks.filt.c_var))
    _, zc = net.transfer(f)
    kpd = pump_gain(core, state, code)
    T = kpd * kvco * zc / (n * 2j * np.pi * f) * np.exp(-1j * np.pi * f * T_REF)
    return T, dict(kvco=kvco, n=n, kpd=kpd, cvar=net.cvar)


def crossover(f, T):
    mag = np.abs(T)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if k.size == 0:
        return np.nan, np.nan
    k = k[0]
    x = np.log(mag[k]) / (np.log(mag[k]) - np.log(mag[k + 1]))
    fc = np.exp(np.log(f[k]) + x * (np.log(f[k + 1]) - np.log(f[k])))
    ph = np.unwrap(np.angle(T))
    return float(fc), float(180 + np.degrees(ph[k] + x * (ph[k + 1] - ph[k])))


F_GRID = np.logspace(4, 8, 801)


def lock_points(blocks, n=N_POINTS):
    """The lock points every band is evaluated at: w_lo + q to w_hi - q, evenly (n odd: the middle among them)."""
    w_lo, w_hi = blocks.osc.vctrl_min, blocks.osc.vctrl_max
    q = (w_hi - w_lo) / 4
    return np.linspace(w_lo + q, w_hi - q, n)


def band_table(blocks, k_trim=K_TRIM, reading="mean", bands=range(N_BANDS), n_points=N_POINTS):
    """Per band after trim: the table's code, and at each lock point the code the tune sets there (and whether
    from an outer quarter's half), the skew, fc, pm, kvco ("sweep"); "points" holds the sweep's two ends and
    its middle (w_lo + q, the middle, w_hi - q)."""
    core = Core(blocks)
    vs = lock_points(blocks, n_points)
    rows = []
    for b in bands:
        pts = []
        for v in vs:
            t = trim_setting(core, b, float(v), k_trim, reading)
            sel = skew_for(core, v)
            st = f"{sel[0]}{sel[1]}"
            T, info = open_loop(core, b, t["code"], v, st, F_GRID)
            fc, pm = crossover(F_GRID, T)
            pts.append(dict(v=float(v), skew=st, code=t["code"], saturated=t["saturated"], outer=t["outer"],
                            fc=fc, pm=pm, **info))
        code_tab, sat_tab = trim_code(core, b, k_trim)
        rows.append(dict(band=b, code=code_tab, saturated=sat_tab or any(p["saturated"] for p in pts),
                         sweep=pts, points=[pts[0], pts[len(pts) // 2], pts[-1]]))
    return rows


def rows(blocks, **kw):
    """The rows' figures with each count as it reads on average over the LO's start phase; bw_*_count1 and
    pm_min_count1_deg also over the chords at their least and greatest over the windows' start phases, with the
    outer quarters' boundary moved either way by the search count's error (trim_setting, reading)."""
    tab = band_table(blocks, **kw)
    fcs = [p["fc"] for r in tab for p in r["sweep"]]
    pms = [p["pm"] for r in tab for p in r["sweep"]]
    if not np.all(np.isfinite(fcs)) or not np.all(np.isfinite(pms)):
        raise ValueError("a band's loop has no crossover")
    codes = [p["code"] for r in tab for p in r["sweep"]] + [r["code"] for r in tab]
    out = {"bw_min_mhz": min(fcs) / 1e6, "bw_max_mhz": max(fcs) / 1e6, "pm_min_deg": min(pms),
           "trim_saturated_bands": sum(r["saturated"] for r in tab),
           "trim_code_min": min(codes), "trim_code_max": max(codes),
           "trim_outer_points": sum(p["outer"] for r in tab for p in r["sweep"])}
    for rd in ("low", "high"):
        t2 = band_table(blocks, reading=rd, **kw)
        fcs += [p["fc"] for r in t2 for p in r["sweep"]]
        pms += [p["pm"] for r in t2 for p in r["sweep"]]
        out["trim_saturated_bands"] = max(out["trim_saturated_bands"], sum(r["saturated"] for r in t2))
    out.update(bw_min_count1_mhz=min(fcs) / 1e6, bw_max_count1_mhz=max(fcs) / 1e6, pm_min_count1_deg=min(pms))
    return out, tab


def step_error_linear(core, band, code, state, v_lock, t, step=0.5e-9, df=2e3, fmax=300e6):
    """The linear loop's phase error after a reference phase step of `step` (the reference lags): e(t) =
    -step g(t), g the step response of 1 / (1 + T), by the cosine transform of Re(G / (j w)) (causal g)."""
    fl = np.arange(df, fmax, df)
    T, _ = open_loop(core, band, code, v_lock, state, fl)
    re = (1 / (1 + T) / (2j * np.pi * fl)).real
    w = 2 * np.pi * fl
    g = np.array([4 * df * (np.sum(re * np.cos(w * ti)) + 0.5 * re[0]) for ti in np.atleast_1d(t)])
    return -step * g
