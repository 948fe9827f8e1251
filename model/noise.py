"""Noise at the LO: the devices' sources shaped by the loop, and the MASH and folding from the edge-by-edge run.

Everything is kept as time jitter, one-sided PSDs in s^2/Hz: a divide-by-two keeps an edge's time error, so
the LO's (the divided output's) jitter is the oscillator's. With T(f) the open loop of model/linear.py and
H = T / (1 + T):

    S_out = |H|^2 (S_ref + S_div + S_i (T_ref / Kpd)^2) + |1 - H|^2 S_osc

S_ref, S_div: the detector's reference path and the dividers' edge jitter (Blocks.noise, s^2/Hz); S_i: the
pump's output current noise averaged over a period in lock in the skew state in use (A^2/Hz), scaled with
the pump's current (Core.scale: the measured DAC, else (20 + code) / (20 + code of the measurement); the DAC
adds units in parallel, each with its own noise), turned into a time error by the detector's gain (mean current Kpd e / T_ref);
S_osc = 2 10^(L(f)/10) / (2 pi f_osc)^2 from the free-running oscillator's L(f) (Blocks.noise.osc_phase,
from .noise at the cycle's bias points and the ISF). Tables are interpolated in log-log, held at their ends.

The MASH's residue and its folding by the measured pump curve come from the edge-by-edge loop (model/loop.py)
run with the channel's MASH words and no device noise: the oscillator's phase at each reference edge, less
its mean rate, is a time-error series sampled at f_ref, whose Welch PSD (Hann, 2^15 points, linear detrend)
adds to S_out. Its one random input is the oscillator's start phase (seeded).

Jitter: sqrt of the integral of S_out from 10 kHz to 10 MHz. In-band: L(100 kHz) = 10 log10((2 pi f_LO)^2
S_out / 2) at the LO, S_out of the run averaged over 70 to 140 kHz.
"""

import numpy as np
from scipy.signal import welch

from .core import Core
from .linear import F_REF, T_REF, lock_point_e, open_loop, skew_for, trim_code
from .loop import new_state
from .mash111 import NINT, mash_words, mean_ratio
from .osc import N_BANDS

NPERSEG = 2 ** 15
N_SETTLE = 20000                  # 139 us: the loop's slowest pole (the zero near 150 kHz) settles 20x over
N_RUN = 2 ** 17                   # 0.91 ms: seven Welch segments, 4.4 kHz bins
F_LO_INT, F_HI_INT = 1e4, 1e7
F_INBAND = 1e5


def table(tab, f):
    """Log-log interpolation of a [[f, S], ...] table at f, held at its ends."""
    t = np.asarray(tab, dtype=float)
    t = t[np.argsort(t[:, 0])]
    return np.exp(np.interp(np.log(f), np.log(t[:, 0]), np.log(np.maximum(t[:, 1], 1e-300))))


def table_db(tab, f):
    """A [[f, dB], ...] table at f: dB linear in log f, held at its ends."""
    t = np.asarray(tab, dtype=float)
    t = t[np.argsort(t[:, 0])]
    return np.interp(np.log(f), np.log(t[:, 0]), t[:, 1])


def choose_band(core, f_target):
    """The band the search aims at (DR2, DR12): of the bands whose lock point lies inside the pump's window,
    the one whose frequency at vmid lies nearest the target; (band, v_lock)."""
    w_lo, w_hi = core.blocks.osc.vctrl_min, core.blocks.osc.vctrl_max
    vmid = core.blocks.bias.vmid
    best = None
    for b in range(N_BANDS):
        v = core.osc.vctrl_for(b, f_target)
        if v is None or not w_lo <= v <= w_hi:
            continue
        d = abs(float(core.osc.f(b, vmid)) - f_target)
        if best is None or d < best[2]:
            best = (b, v, d)
    if best is None:
        raise ValueError(f"no band holds {f_target / 1e9:.5f} GHz inside the pump's window")
    return best[0], best[1]


def device_psd(core, band, code, state, v_lock, f):
    """Output time-jitter PSDs (s^2/Hz) of each device source at frequencies f."""
    nz = core.blocks.noise
    T, info = open_loop(core, band, code, v_lock, state, f)
    H = T / (1 + T)
    f_osc = info["n"] * F_REF
    s_i = table(nz.pump_current[state], f) * core.scale(code)
    out = {"ref": np.abs(H) ** 2 * table(nz.ref_jitter, f),
           "div": np.abs(H) ** 2 * table(nz.div_jitter, f),
           "pump": np.abs(H) ** 2 * s_i * (T_REF / info["kpd"]) ** 2,
           "osc": np.abs(1 - H) ** 2 * 2 * 10 ** (table_db(nz.osc_phase, f) / 10) / (2 * np.pi * f_osc) ** 2}
    return out, info


def run_psd(core, f_target, words, band, code, sel, v_lock, seed=1, n_settle=N_SETTLE, n_run=N_RUN):
    """The edge-by-edge loop in lock on `words` (one a reference period): (f, S_t) of the oscillator's time
    error at the reference edges, and the run's figures (mean phase error, vcp's extremes, frequency error)."""
    rng = np.random.default_rng(seed)
    S = new_state(theta0=float(rng.uniform(0, 1)))
    X = np.full(core.net.n, v_lock)
    kw = dict(band=band, icp=code, sel_r=sel[0], sel_d=sel[1])
    core.advance(S, X, n_settle, words=words[:n_settle], **kw)
    r = core.advance(S, X, n_run, words=words[n_settle:n_settle + n_run], **kw)
    cyc = r["cyc"]
    x = np.cumsum(cyc - cyc.mean()) / f_target
    f, s = welch(x, fs=F_REF, window="hann", nperseg=NPERSEG, detrend="linear")
    n_ideal = f_target / F_REF
    figs = {"e_mean": float(np.nanmean(r["pherr"])), "e_span": float(np.nanmax(r["pherr"]) - np.nanmin(r["pherr"])),
            "vcp_min": float(r["vcp_min"].min()), "vcp_max": float(r["vcp_max"].max()),
            "ppm": float((cyc.mean() / n_ideal - 1) * 1e6), "edges_missing": int(np.sum(r["nfd"] != 1))}
    return f[1:], s[1:], figs


def lo_dbc(s_t, f_lo):
    with np.errstate(divide="ignore"):          # a noiseless part (integer mode's MASH) reads -inf
        return 10 * np.log10((2 * np.pi * f_lo) ** 2 * s_t / 2)


def case(core, f_target, words, state_sel, code=None, band=None, seed=1, **kw):
    """One operating case: band (nearest the window's middle unless given), trim code, the skew `state_sel`
    ("auto" for the DR8 choice) and the MASH words. Returns jitter, in-band and the parts."""
    if band is None:
        band, v = choose_band(core, f_target)
    else:
        v = core.osc.vctrl_for(band, f_target)
    if code is None:
        code, _ = trim_code(core, band, v_lock=v)     # the tune's code for this lock point (DR3)
    sel = skew_for(core, v) if state_sel == "auto" else state_sel
    st = f"{sel[0]}{sel[1]}"
    f, s_run, figs = run_psd(core, f_target, words, band, code, sel, v, seed=seed, **kw)
    dev, info = device_psd(core, band, code, st, v, f)
    total = s_run + sum(dev.values())
    m = (f >= F_LO_INT) & (f <= F_HI_INT)
    ib = (f >= 0.7 * F_INBAND) & (f <= 1.4 * F_INBAND)
    f_lo = f_target / 2

    def jit(s):
        return float(np.sqrt(np.trapezoid(s[m], f[m])))

    def inband(s):
        return float(lo_dbc(np.mean(s[ib]), f_lo))

    return {"band": band, "code": code, "skew": st, "v_lock": v, "e_lock_curve": lock_point_e(core, st, code),
            "jitter_ps": jit(total) * 1e12, "inband_dbc": inband(total),
            "parts_ps": {k: jit(x) * 1e12 for k, x in list(dev.items()) + [("mash_fold", s_run)]},
            "parts_inband_dbc": {k: inband(x) for k, x in list(dev.items()) + [("mash_fold", s_run)]},
            "f": f, "s_total": total, **figs, **info}


def channel_cases(core, chan, seed=1, **kw):
    """The cases of one channel: fractional with the skew of DR8 (jitter, in-band) and fractional with skew
    off at (1,1) (folding)."""
    f_t = 2 * F_REF * mean_ratio(chan.frac)
    n = kw.get("n_settle", N_SETTLE) + kw.get("n_run", N_RUN)
    w = mash_words(chan.frac, n)
    on = case(core, f_t, w, "auto", seed=seed, **kw)
    off = case(core, f_t, w, (1, 1), band=on["band"], code=on["code"], seed=seed, **kw)
    return on, off


def integer_cases(core, seed=1, **kw):
    """Integer mode (MASH off, ratio 10, 2.88 GHz) at (1,1), the row's reference, and at (0,0)."""
    f_t = 2 * F_REF * NINT
    n = kw.get("n_settle", N_SETTLE) + kw.get("n_run", N_RUN)
    w = np.full(n, NINT)
    return case(core, f_t, w, (1, 1), seed=seed, **kw), case(core, f_t, w, (0, 0), seed=seed, **kw)


def rows(blocks, channels, seed=1, **kw):
    """jitter_ps (worst channel), inband_delta_db (worst channel: fractional skew on against integer at
    (1,1)), fold_cut_db (least over channels: fractional skew off at (1,1) against skew on), and the
    figures beside them."""
    core = Core(blocks)
    i11, i00 = integer_cases(core, seed=seed, **kw)
    per = []
    for ch in channels:
        on, off = channel_cases(core, ch, seed=seed, **kw)
        per.append((ch, on, off))
    worst_j = max(per, key=lambda p: p[1]["jitter_ps"])
    worst_d = max(per, key=lambda p: p[1]["inband_dbc"] - i11["inband_dbc"])
    least_cut = min(per, key=lambda p: p[2]["inband_dbc"] - p[1]["inband_dbc"])
    w_lo, w_hi = blocks.osc.vctrl_min, blocks.osc.vctrl_max
    out = {"jitter_ps": worst_j[1]["jitter_ps"],
           "jitter_channel": worst_j[0].k,
           "inband_delta_db": worst_d[1]["inband_dbc"] - i11["inband_dbc"],
           "fold_cut_db": least_cut[2]["inband_dbc"] - least_cut[1]["inband_dbc"],
           "inband_frac_skew_dbc": worst_d[1]["inband_dbc"],
           "inband_int11_dbc": i11["inband_dbc"],
           "inband_int00_dbc": i00["inband_dbc"],
           "inband_frac_skewoff_dbc": worst_d[2]["inband_dbc"],
           "vcp_min_v": min(p[1]["vcp_min"] for p in per),
           "vcp_max_v": max(p[1]["vcp_max"] for p in per),
           "channels_out_of_window": sum(not (w_lo <= p[1]["vcp_min"] and p[1]["vcp_max"] <= w_hi) for p in per)}
    for k, v in worst_j[1]["parts_ps"].items():
        out[f"jitter_{k}_ps"] = v
    # the worst channel again with every device source seeded in the run: a check on the linear sum
    ch, on = worst_j[0], worst_j[1]
    f_t = 2 * F_REF * mean_ratio(ch.frac)
    n = kw.get("n_settle", N_SETTLE) + kw.get("n_run", N_RUN)
    _, _, j_td, ib_td = td_case(core, f_t, mash_words(ch.frac, n), tuple(int(c) for c in on["skew"]), on["band"],
                                on["code"], seed=seed, **kw)
    out["jitter_td_ps"] = j_td
    out["inband_td_dbc"] = ib_td
    return out, per, (i11, i00)


# ---- the same noise as seeded sources in the edge-by-edge run (a check on the linear sum) ----------------

def synth(psd, n, fs, rng):
    """A real Gaussian sequence of n samples at fs whose one-sided PSD is psd(f) (a function), by shaping
    white noise in the frequency domain: |X_k|^2 = S(f_k) n fs / 2, no DC."""
    fk = np.fft.rfftfreq(n, 1 / fs)
    amp = np.zeros_like(fk)
    amp[1:] = np.sqrt(psd(fk[1:]) * n * fs / 2)
    X = amp * (rng.standard_normal(fk.size) + 1j * rng.standard_normal(fk.size)) / np.sqrt(2)
    return np.fft.irfft(X, n=n)


def td_case(core, f_target, words, sel, band, code, seed=1, n_settle=N_SETTLE, n_run=N_RUN):
    """The edge-by-edge loop with the devices' noise as seeded sources: the reference's and the dividers'
    jitter as the reference edges' time error (both pass the loop alike), the pump's current noise as a
    charge each period (the current averaged over the period, times T_ref), the oscillator's free-running
    phase as ck-phase steps each period. Returns (f, S_t, jitter_ps, inband_dbc) of the whole."""
    nz = core.blocks.noise
    rng = np.random.default_rng(seed)
    n = n_settle + n_run
    st = f"{sel[0]}{sel[1]}"
    v = core.osc.vctrl_for(band, f_target)
    f_osc = f_target
    s_ref = synth(lambda f: table(nz.ref_jitter, f) + table(nz.div_jitter, f), n + 1, F_REF, rng)
    t_per = T_REF + np.diff(s_ref)
    i_n = synth(lambda f: table(nz.pump_current[st], f) * core.scale(code), n, F_REF, rng)
    x_osc = synth(lambda f: 2 * 10 ** (table_db(nz.osc_phase, f) / 10) / (2 * np.pi * f_osc) ** 2, n + 1, F_REF, rng)
    dth = np.diff(x_osc) * f_osc / 2
    S = new_state(theta0=float(rng.uniform(0, 1)))
    X = np.full(core.net.n, v)
    kw = dict(band=band, icp=code, sel_r=sel[0], sel_d=sel[1])
    core.advance(S, X, n_settle, words=words[:n_settle], t_per=t_per[:n_settle], dth=dth[:n_settle],
                 qn=i_n[:n_settle] * T_REF, **kw)
    sl = slice(n_settle, n)
    r = core.advance(S, X, n_run, words=words[sl], t_per=t_per[sl], dth=dth[sl], qn=i_n[sl] * T_REF, **kw)
    # the oscillator's time error against the ideal grid k T_REF (as a spectrum analyser reads it): its phase
    # at the reference's edge k + 1 (at (k + 1) T_REF + s_ref[k + 1]) less the edge's own error
    x = np.cumsum(r["cyc"] - r["cyc"].mean()) / f_target - s_ref[n_settle + 1:n + 1]
    f, s = welch(x, fs=F_REF, window="hann", nperseg=NPERSEG, detrend="linear")
    f, s = f[1:], s[1:]
    m = (f >= F_LO_INT) & (f <= F_HI_INT)
    ib = (f >= 0.7 * F_INBAND) & (f <= 1.4 * F_INBAND)
    return f, s, float(np.sqrt(np.trapezoid(s[m], f[m]))) * 1e12, float(lo_dbc(np.mean(s[ib]), f_target / 2))
