"""The linear loop in every band after trim: crossover and phase margin.

Open loop, time error at the detector to time error of the divider's edge (lo_synth architecture, Loop,
calibration and budgets; benches/design/loop_ac.py):

    T(f) = Kpd Kvco Zc(f) / (N j 2 pi f) exp(-j pi f T_ref)

Kpd = dQ/de at the lock point (the measured pump curve of the skew state in use, scaled to the trimmed code;
the mean current is Kpd e / T_ref), Kvco = df_osc/dvctrl of the band at the lock point (model/osc.py), N =
f_osc / f_ref, Zc = vctrl / I for a current into vcp (model/filt.py's network, the varactors' capacitance at
the lock point from Blocks.osc.c_var), the half-period delay of the sampled detector.

Trim (DR3): the logic counts the LO at preset vlo and vhi in each band and sets the code that holds
(20 + code) (f(vhi) - f(vlo)) = K_TRIM, f at the oscillator. K_TRIM = 1.711 GHz is the loop bench's rule
(benches/loop.py: 4920 MHz/V x 0.3477 V at tt, fc 1 MHz with cells/lpf.sp) and the logic's default
(rtl/trim.sv, trim_k 6084). The code is computed from whole ck cycles counted over a tune's 256 reference
periods, as rtl/trim.sv does.

Lock points: DR12 keeps a lock point a quarter of its band's range from each window edge, so a band's lock
points lie in the middle half of the pump's window; each band is evaluated at the three points w_lo + q,
the middle, w_hi - q (q a quarter of the window), with the skew the sequencer picks there (DR8: (0,1), the
divider lagging, whose one-sided charge raises vcp, below vmid; (1,0) above).
"""

import numpy as np

from .core import Core
from .filt import Network
from .osc import N_BANDS

F_REF = 144e6
T_REF = 1 / F_REF
K_TRIM = 1.711e9                    # Hz (benches/loop.py)
LOCK_SPAN = 1.38e-9                 # the MASH's phase error, under 2 LO periods (architecture, Frequency plan)


def trim_code(core, band, k_trim=K_TRIM, periods=256, count_error=0):
    """The code the DR3 table holds for `band`, as rtl/trim.sv computes it: ck (= f_osc / 2) cycles counted
    over `periods` reference periods at vlo and vhi (256: a tune's count, which rewrites the entry),
    d = C(vhi) - C(vlo) (+ count_error, for the counter's one-count sampling error), code = round(K_kt / d)
    - 20 with K_kt = k_trim / 2 x periods T_ref (trim_k = 6084 over 1024 periods for 1.711 GHz); periods=None
    takes the exact frequencies. Returns (code clipped to 0..127, saturated)."""
    b = core.blocks.bias
    f_lo, f_hi = float(core.osc.f(band, b.vlo)), float(core.osc.f(band, b.vhi))
    if periods:
        w = periods * T_REF
        d = np.floor(f_hi / 2 * w) - np.floor(f_lo / 2 * w) + count_error
        raw = int(round(k_trim / 2 * w / d)) - 20 if d > 0 else 10 ** 6
    else:
        raw = int(round(k_trim / (f_hi - f_lo))) - 20 if f_hi > f_lo else 10 ** 6
    return int(np.clip(raw, 0, 127)), not 0 <= raw <= 127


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
    """Kpd = dQ/de (A s / s = A) at the lock point: a straight line through the curve over e0 +- span."""
    if e0 is None:
        e0 = lock_point_e(core, state, code)
    e, q = core.q_curve(state, code)
    m = (e >= e0 - span) & (e <= e0 + span)
    if m.sum() < 2:
        return float(np.interp(e0, e[:-1], np.diff(q) / np.diff(e)))
    return float(np.polyfit(e[m], q[m], 1)[0])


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


def band_table(blocks, k_trim=K_TRIM, periods=256, count_error=0, bands=range(N_BANDS)):
    """Per band after trim: code, saturation, and (v_lock, skew, fc, pm, kvco) at the three lock points."""
    core = Core(blocks)
    w_lo, w_hi = blocks.osc.vctrl_min, blocks.osc.vctrl_max
    q = (w_hi - w_lo) / 4
    rows = []
    for b in bands:
        code, sat = trim_code(core, b, k_trim, periods, count_error)
        pts = []
        for v in (w_lo + q, 0.5 * (w_lo + w_hi), w_hi - q):
            sel = skew_for(core, v)
            st = f"{sel[0]}{sel[1]}"
            T, info = open_loop(core, b, code, v, st, F_GRID)
            fc, pm = crossover(F_GRID, T)
            pts.append(dict(v=v, skew=st, fc=fc, pm=pm, **info))
        rows.append(dict(band=b, code=code, saturated=sat, points=pts))
    return rows


def rows(blocks, **kw):
    """The rows' figures from the tune's count as it reads on average; bw_*_count1 with the difference of
    the two counts one count off either way (the counter's sampling)."""
    tab = band_table(blocks, **kw)
    fcs = [p["fc"] for r in tab for p in r["points"]]
    pms = [p["pm"] for r in tab for p in r["points"]]
    if not np.all(np.isfinite(fcs)) or not np.all(np.isfinite(pms)):
        raise ValueError("a band's loop has no crossover")
    out = {"bw_min_mhz": min(fcs) / 1e6, "bw_max_mhz": max(fcs) / 1e6, "pm_min_deg": min(pms),
           "trim_saturated_bands": sum(r["saturated"] for r in tab),
           "trim_code_min": min(r["code"] for r in tab), "trim_code_max": max(r["code"] for r in tab)}
    for ce in (-1, 1):
        t2 = band_table(blocks, count_error=ce, **kw)
        f2 = [p["fc"] for r in t2 for p in r["points"]]
        p2 = [p["pm"] for r in t2 for p in r["points"]]
        fcs, pms = fcs + f2, pms + p2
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
