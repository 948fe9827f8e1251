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

The oscillator also takes frequency noise from the voltages that tune it (RV14). The varactors' two gate
groups (Blocks.noise.gate_psd, gate_gain) and vctrl's own noise from the filter's resistors (R1, R3 and the
pump's replica resistor, thermal, with the pump's output open) give

    S_f = K_A^2 S_A + K_B^2 S_B + 2 K_A K_B Re S_AB + Kvco^2 S_vctrl      (Hz^2/Hz)

and S_fm = S_f / f^2 / (2 pi f_osc)^2 free-running, which the loop shapes by |1 - H|^2 like S_osc. The gate
gains are measured in one band and scaled to others by the band's Kvco, since the same varactors set both.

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
from .filt import C1, VCP, VCTRL, VR, Network
from .linear import F_REF, T_REF, lock_point_e, open_loop, skew_for, trim_code
from .loop import new_state
from .mash111 import NINT, mash_words, mean_ratio
from .osc import N_BANDS

NPERSEG = 2 ** 15
N_SETTLE = 20000                  # 139 us: the loop's slowest pole (the zero near 150 kHz) settles 20x over
N_RUN = 2 ** 17                   # 0.91 ms: seven Welch segments, 4.4 kHz bins
F_LO_INT, F_HI_INT = 1e4, 1e7
F_INBAND = 1e5
K_BOLTZMANN = 1.380649e-23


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


def vctrl_noise(filt, c_var, temp_c, f):
    """vctrl's thermal noise (V^2/Hz) from R1, R3 and the replica's resistor with the pump's output open: each
    resistor's noise current 4kT/R between its nodes, through the network's impedance to vctrl."""
    net = Network(filt, cvar=c_var)
    C, G, _ = net.matrices(False)
    kt4 = 4 * K_BOLTZMANN * (temp_c + 273.15)
    links = [(VCP, C1, net.r1), (VCP, VCTRL, net.r3)] + ([(VCP, VR, net.rr)] if net.has_rep else [])
    f = np.atleast_1d(np.asarray(f, dtype=float))
    M = G[None, :, :] + 2j * np.pi * f[:, None, None] * np.diag(C)[None, :, :]
    out = np.zeros(f.size)
    for a, b, r in links:
        rhs = np.zeros(C.size, dtype=complex)
        rhs[a], rhs[b] = 1.0, -1.0
        x = np.linalg.solve(M, np.broadcast_to(rhs, (f.size, C.size))[..., None])[..., 0]
        out += kt4 / r * np.abs(x[:, VCTRL]) ** 2
    return out


def gate_gains(core, band, v):
    """(K_A, K_B) in Hz/V at vctrl v in `band`: the measured gains (in Blocks.noise.gate_band) interpolated in
    vctrl, held at their ends, and scaled by the band's Kvco against the measured band's."""
    nz = core.blocks.noise
    g = np.asarray(nz.gate_gain, dtype=float)
    if g.ndim != 2 or g.shape[1] != 3 or g.shape[0] < 1:
        raise ValueError(f"Blocks.noise.gate_gain must be rows of [vctrl, K_A, K_B], not {nz.gate_gain!r}")
    g = g[np.argsort(g[:, 0])]
    scale = float(core.osc.kvco(band, v) / core.osc.kvco(nz.gate_band, v))
    return float(np.interp(v, g[:, 0], g[:, 1])) * scale, float(np.interp(v, g[:, 0], g[:, 2])) * scale


def freq_psd(core, band, v_lock, f):
    """The free-running oscillator's frequency noise S_f (Hz^2/Hz) from its gates and vctrl, and its parts."""
    b = core.blocks
    kvco = float(core.osc.kvco(band, v_lock))
    parts = {"vctrl": kvco ** 2 * vctrl_noise(b.filt, core.osc.cvar_at(v_lock, b.filt.c_var), b.bias.temp, f)}
    gp = b.noise.gate_psd
    if gp:
        missing = {"a", "b", "ab"} - set(gp)
        if missing:
            raise ValueError(f"Blocks.noise.gate_psd lacks {sorted(missing)}")
        k_a, k_b = gate_gains(core, band, v_lock)
        # the cross spectrum may be negative, so it is interpolated linearly in log f
        ab = np.asarray(gp["ab"], dtype=float)
        ab = ab[np.argsort(ab[:, 0])]
        s_ab = np.interp(np.log(f), np.log(ab[:, 0]), ab[:, 1])
        parts["gate"] = k_a ** 2 * table(gp["a"], f) + k_b ** 2 * table(gp["b"], f) + 2 * k_a * k_b * s_ab
    return sum(parts.values()), parts


def fm_jitter_psd(core, band, v_lock, f, f_osc):
    """The free-running oscillator's time-jitter PSD (s^2/Hz) from freq_psd: S_f / f^2 / (2 pi f_osc)^2."""
    s_f, _ = freq_psd(core, band, v_lock, f)
    return s_f / f ** 2 / (2 * np.pi * f_osc) ** 2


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
           "osc": np.abs(1 - H) ** 2 * 2 * 10 ** (table_db(nz.osc_phase, f) / 10) / (2 * np.pi * f_osc) ** 2,
           "fm": np.abs(1 - H) ** 2 * fm_jitter_psd(core, band, v_lock, f, f_osc)}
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
    phase (its frequency noise included) as ck-phase steps each period. Returns (f, S_t, jitter_ps,
    inband_dbc) of the whole."""
    nz = core.blocks.noise
    rng = np.random.default_rng(seed)
    n = n_settle + n_run
    st = f"{sel[0]}{sel[1]}"
    v = core.osc.vctrl_for(band, f_target)
    f_osc = f_target
    s_ref = synth(lambda f: table(nz.ref_jitter, f) + table(nz.div_jitter, f), n + 1, F_REF, rng)
    t_per = T_REF + np.diff(s_ref)
    i_n = synth(lambda f: table(nz.pump_current[st], f) * core.scale(code), n, F_REF, rng)
    x_osc = synth(lambda f: 2 * 10 ** (table_db(nz.osc_phase, f) / 10) / (2 * np.pi * f_osc) ** 2
                  + fm_jitter_psd(core, band, v, f, f_osc), n + 1, F_REF, rng)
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
