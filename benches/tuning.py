#!/usr/bin/env python3
"""tuning: sign-off bench of the band array, the divider chain and lo_count at one corner (rows cover_low,
cover_high, band_overlap, divider_counts; DR2, DR6, DR10, DR11, RV1, RV8, RV10).

Four stages, their ngspice runs one after another, one thread:

1. bands (benches/lib/chain_fit.py, curves(): bias_beta, vco + coil, div2_cml, lo_buf + mixer load, cml2cmos, ck's
   pin): the 32 bands at the pump's compliance window ends, vctrl = 0.30 V and vdd - 0.29 V at this corner's
   vdd; each point its own operating point with vctrl a DC source through the loop filter (lpf, as the loop
   drives it; no step of vctrl, RV10), a kick, T_SETTLE
   of start-up and f_osc from the tank's zero crossings over T_READ. Figures: each band's f_lo, f_hi and
   its gain over the window (the secant), the least overlap of adjacent bands,
   (f_hi[b+1] - f_lo[b]) / min(range[b], range[b+1]), and bias_beta's ladder. The oscillator alone gives the
   band array (RV8); the divider is judged at the range's ends and over the ratio sequence.
2. ends (benches/lib/tuning_seq.sp, the whole chain with lo_count on ck, P = 7): band 0 at vdd - 0.29 V (the
   highest ck) and band 31 at 0.30 V (the lowest), lo_count enabled after start-up. Coverage at the divider's
   output, the check's reading: f_osc = 2 P f_fdiv over every fdiv period after en, each of which must hold P ck
   rising edges (cover_high from band 0, cover_low from band 31). DR2: lo_count's Gray outputs sampled 3/4 of a
   ck period after each ck rising edge (N_LC cycles) must step by one count (modulo 16); each one that does not
   is a count error, and a run without ck counts them all. Each run stops by count: fdiv edges after en, or, for
   a band whose divider gives no fdiv (or no ck), ck cycles after en read at the oscillator (two tank cycles a
   ck cycle), a few more than a dividing band needs; so a band that does not divide costs no more than one that
   does. The top run also keeps q_p/q_n, the divide-by-two's Q outputs, for the sequence.
3. bisection (chain_fit.chain(), P = 7): if band 31 does not divide (RV1), its periods count as miscounts and
   the lowest band that divides at 0.30 V is found in at most BISECT runs; cover_low is read there
   (lowest_dividing_band).
4. sequence (benches/lib/tuning_seq_mmd.sp): cml2cmos and the MMD alone, driven at the top of the range: q_p/q_n
   are ideal sources repeating one ck cycle of the top end run's own Q outputs (averaged over N_QAVG cycles,
   Fourier series to N_QHARM) at f_ck = cover_high / 2 of this run (seq_q_swing_v, seq_q_cm_v print its levels). The
   word follows a counter of the simulated fdiv edges (XSPICE) through a fixed pseudo-random sequence of 7..14
   that holds every ordered transition (an Eulerian circuit of the complete digraph with self-loops, its edge
   order from SEED; DR10). The word put on P after fdiv edge k sets the period from edge k + 1 to k + 2
   (benches/design/gen_mmd_seq.py, the MMD's convention); each period is judged by counting its ck rising edges. The
   run stops by count (the counter past the sequence). PTS_CK time points a ck cycle.

Not run here: the tank and divide-by-two under the ratio sequence (the ideal Q sources do not answer
cml2cmos's input, a differential pair whose load does not change with P; the divide-by-two at the highest
frequency is judged by the top end run), lo_count under the sequence (its pin's load stands in), any band but
0 and 31 (or the bisection's) at the divider's output. The end runs read the same points as the bands stage,
later and on the whole chain: at tt cover_high and cover_low read 138 and 243 ppm below the bands' readings
(cover_high_vs_tank_ppm, cover_low_vs_tank_ppm, both corrected), which is about the drift of a 4 + 3 ns reading.

div_miscounts = the end runs' miscounts + the sequence's.

The step's error. The trapezoidal rule runs the oscillator slow by c e, where e comes from each reading's own
time points (benches/lib/trap_error.py). Every frequency the bench prints is corrected so: the bands, the end
runs' coverage and the bisection's probes. c is fitted once a run, on band 16 at the window's top (FIT_POINT),
from its bands reading and a second read at 200 points a cycle; trap_c is printed, with the error taken out of
each coverage reading and the largest anywhere (step_err_max_ppm, -1411 ppm at tt). One c does not hold over
the whole array. Fitted point by point at tt, c runs from 0.99 at band 0's bottom to 1.22
(benches/design/trap_spread.py), so at 50 points a cycle the run's c leaves 208 ppm at band 0's bottom, 80 at
its top (cover_high) and within 50 ppm from band 8 down. That residual grows with the step squared, so the
bands and the end runs stay at 50 points a cycle. A step set by the truncation control is no better: its steps
shorten where the waveform bends, and readings at 25 points a cycle or coarser missed by up to 320 ppm after
the correction.

Reading and costs. Chain_fit at tt and ss_hot, against the tank read 20 to 40 ns after the kick (bands 0, 16
and 31 at both window ends): 4 ns of start-up and 4 ns read agree within 0.03 %, as does the 12 + 12 ns default;
3 ns of start-up reads band 0 up to 0.11 % high. With the first cut's oscillator neither was the settled curve:
the tail cascode's gate (ncas, rectified 2f through the cascode's Cgs, 8 uA through 31 kOhm) and the varactors'
AC-coupled gates (21 kOhm on about 1.8 pF) came back for 50 to 150 ns after start-up, and a slow ramp
(benches/design/tuning_ramp.py, band 16 at tt) read 0.6 % (0.30 V) to 3.6 % (top) of the band's range above the
4 + 4 ns points. The oscillator of release 2 feeds ncas with 60 uA through 3.9 kOhm and halves the gates' bias
resistors: band 16 at vdd - 0.29 V, tt, stays within 50 kHz (0.1 % of its range) from 10 to 60 ns
(cells/vco.sp). RV10's check of this reading against a slow ramp is its own short bench, benches/ramp_check.py
(up and down ramps, the gates' lag cancelled).
The read is now 3 ns. Re-read from the 4 + 4 ns band files of commit 5de03c0 (all 64 points, each corrected with
its run's c), 4 + 3 ns reads 34 / 36 / 29 ppm above 4 + 4 ns at tt / ss_hot / ff_cold with a spread of 7 to 10 ppm
between points, and the least overlap moves by -0.15 / -0.06 / -0.13 %. benches/ramp_check.py reads its static
points the same way, and at tt it read 2.05 % against 1.76 % with 4 + 4 ns (ramp_agreement, pending). The
frequency still falls by about 200 ppm from 4 to 8 ns, so a read that ends earlier or starts later moves the
curves further. Two shortcuts were
tried and not taken. A larger kick (12 and 24 mA against 1 mA) does not give a settled start, because the kick
and the fast start-up move the gates' mean, which comes back over 20 ns: bands 0 to 15 read -900 to +3200 ppm
from the 4 + 4 ns points in the first 3 ns. Frequencies from the small-signal resonance at each operating point,
scaled by transient points, miss by 30 to 200 ppm even with a quadratic fit over each half of the array.
The sequence's Q sources are Fourier series: as PWL sources their 24 corners a cycle were breakpoints, after
each of which ngspice cuts the step, so the run took 122 points a ck cycle whatever xtrtol allowed (85 462 with
xtrtol 50 against 85 971 at 7). As series it runs at its tmax, 51 points a ck cycle, with the same counts and
fdiv's edges within 1.1 ps of the PWL run (tt, 6.9 against 3.9 minutes).
Wall minutes on one thread of the shared 8-core machine (`signoff sim signoff/lo_synth.toml tuning --corner C`,
the other workers' runs beside it), tt: bands 7.6 (64 points, about 7 s each), the fit of c 0.4, ends 4.1 (band 0
1.9, band 31 2.2), sequence 3.2: 15.4 in all; ss_hot 16.6 and ff_cold 14.3, against 22.3 at ff_cold before these
changes (bands 10.0, ends 3.3, sequence 8.6). The band points set their sources by alter and keep the deck
loaded (0.7 s a point).
In the clean-clone CI run of commit 67ec01f the bench took 24.8 minutes at tt and passed its 30-minute time-out
at ff_cold, whose stages ran about 30 % slower per simulated ns than tt's with the same time points: the
machine's load, not the corner. The end runs judge lo_count over 48 ck cycles (96 took 29.8 minutes in an
earlier CI run). The whole-chain sequence at 25 points an oscillator cycle counted one period wrong at ss_hot
(13 for 12, its 65th).
sim_minutes_* print each stage's own.

Prints `name = number` (only measured values) and exits non-zero if a run or a measurement failed; a band
whose divider gives no output is a figure (miscounts, lowest_dividing_band), not a failed run.
Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD.
"""
import os
import random
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit, trap_error  # noqa: E402
from benches.lib.spice_raw import read_raw, crossings  # noqa: E402

SEED = 20261220                 # order of the transitions in the ratio sequence
V_LO = 0.30                     # the pump's compliance window: 0.30 V to vdd - 0.29 V at the corner's vdd
V_HI_BELOW_VDD = 0.29
T_SETTLE = 4e-9                 # start-up before the tank's frequency is read (3 ns reads band 0 0.11 % high)
T_READ = 3e-9                   # 8 to 10 cycles; reads 29 to 36 ppm above 4 + 4 ns, overlap within 0.15 %
P_FIX = 7                       # ratio of the end runs and the bisection: the shortest fdiv period, the cheapest
N_FDIV = 3                      # fdiv periods (at least) counted and averaged in each bisection run
T_CHAIN_SETTLE = 6e-9           # start-up of oscillator, divide-by-two and MMD before fdiv is counted
BISECT = 5                      # chain runs to find the lowest dividing band between 0 and 31 (2^5 = 32)
N_SET = 12                      # oscillator cycles of start-up before the sequence and lo_count start
T_START = 5e-9                  # start-up of bias, oscillator and dividers
PTS_CYCLE = chain_fit.PTS_CYCLE  # time points an oscillator cycle (trap): the maximum step
FIT_POINT = (16, "hi")          # the run's c is fitted on band 16 at the window's top (the array's middle)
N_LC = 48                       # ck cycles of lo_count judged in each of the top and bottom runs (three wraps of its
                                # 4-bit Gray count; 96 took the bench to 29.8 minutes at tt in a clean-clone CI run)
LC_SKIP = 4                     # ck cycles after en before lo_count is judged (the gate and ring start)
PTS_CK = 50                     # time points a ck cycle in the sequence run (cml2cmos and the MMD alone)
N_QAVG = 16                     # ck cycles of the top end run's q_p/q_n averaged into the sequence's source
N_QPHASE = 64                   # phase points of that one cycle
N_QHARM = 8                     # harmonics of its Fourier series (1.5 mV from the averaged cycle at tt)
F_TOP_TT = 3.25e9               # expected top of band 0 at tt; one band is about 0.56 % lower
BAND_STEP = 0.9944
CORNER_F = {"tt": 1.0, "ss_hot": 0.95, "ff_cold": 1.06}   # cap_cmim wcs / bcs shift the whole array
F_LOW_SHARE = 0.88              # a band's lowest frequency is above this share of its expected top
RATIOS = list(range(7, 15))


def f_top_est(code, corner):
    return F_TOP_TT * CORNER_F.get(corner, 1.0) * BAND_STEP ** code


def tmax_of(code, corner):
    """Maximum step: PTS_CYCLE points a cycle at the band's highest expected frequency, 3 % to spare."""
    return 1.0 / (PTS_CYCLE * 1.03 * f_top_est(code, corner))


def ratio_sequence(seed=SEED):
    """Words 7..14 holding every ordered transition once (Hierholzer on the complete digraph with self-loops),
    starting and ending at 7."""
    rng = random.Random(seed)
    out = {r: RATIOS[:] for r in RATIOS}
    for r in RATIOS:
        rng.shuffle(out[r])
    stack, path = [7], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def lookup_sources(seq, vdd):
    """B-sources: ratio and word bits as piecewise-linear tables of the counter value (flat within 0.3 of
    each integer, 0.4 wide ramps between), the last word held beyond the sequence."""
    words = seq + [seq[-1]] * (128 - len(seq))

    def table(vals):
        pts = [f"{-0.5},{vals[0]}"]
        for i, v in enumerate(vals):
            pts.append(f"{i - 0.3:.1f},{v}")
            pts.append(f"{i + 0.3:.1f},{v}")
        pts.append(f"{len(vals) + 0.5},{vals[-1]}")
        # one point pair a line is too long for nothing; ngspice takes continuation lines
        lines, cur = [], []
        for p in pts:
            cur.append(p)
            if len(cur) == 16:
                lines.append(", ".join(cur))
                cur = []
        if cur:
            lines.append(", ".join(cur))
        return ",\n+ ".join(lines)

    src = [f"bratio ratio 0 v = pwl(v(cnt),\n+ {table(words)})"]
    for k in range(4):
        bits = [((w >> k) & 1) for w in words]
        src.append(f"bp{k} p{k} 0 v = {vdd:g} * pwl(v(cnt),\n+ {table(bits)})")
    return "\n".join(src)


def fill(template, **keys):
    text = (ROOT / "benches" / "lib" / template).read_text()
    for k, v in keys.items():
        text = text.replace(f"@{k}@", str(v))
    return text


def rising(t, v, level):
    return crossings(t, v, level, rising=True)


def count_between(edges, a, b):
    """Number of edges in (a, b]."""
    return int(np.searchsorted(edges, b, side="right") - np.searchsorted(edges, a, side="right"))


def lo_count_errors(raw, t_en, vdd):
    t = raw["time"]
    ck = rising(t, raw["v(ck)"], vdd / 2)
    ck = ck[ck > t_en]
    if ck.size < LC_SKIP + N_LC + 2:
        raise RuntimeError("lo_count: too few ck cycles after en")
    per = np.diff(ck)
    ts = ck[LC_SKIP:LC_SKIP + N_LC + 1] + 0.75 * per[LC_SKIP:LC_SKIP + N_LC + 1]
    g = np.array([np.interp(ts, t, raw[f"v(g{k})"]) > vdd / 2 for k in range(8)])   # g[k] over samples
    j = g ^ (np.arange(8)[:, None] % 2 == 1)
    ones = j.sum(axis=0)
    count = np.where(j[7], 16 - ones, ones)
    step = np.mod(np.diff(count), 16)
    return int(np.sum(step != 1)), N_LC


def seq_measure(raw, seq, t_seq, vdd):
    t = raw["time"]
    ck = rising(t, raw["v(ck)"], vdd / 2)
    fd = rising(t, raw["v(fdiv)"], vdd / 2)
    e = fd[fd > t_seq]                      # E1, E2, ...: edges counted by the word counter
    need = len(seq) + 1
    if e.size < need + 1:
        raise RuntimeError(f"sequence: {e.size} fdiv edges after release, {need + 1} needed")
    # period E_(k+1) -> E_(k+2) runs seq[k]; also E0 -> E1 (P held at seq[0] = 7 since the start)
    e0 = fd[fd <= t_seq][-1]
    edges = np.concatenate(([e0], e[:need]))
    expect = [seq[0]] + list(seq)            # period E0->E1, then E1->E2 = seq[0], ..., E_k+1->E_k+2 = seq[k]
    counts = [count_between(ck, edges[i], edges[i + 1]) for i in range(len(edges) - 1)]
    expect = expect[:len(counts)]
    miss = sum(1 for c, x in zip(counts, expect) if c != x)
    trans = {(expect[i], expect[i + 1]) for i in range(len(expect) - 1)}
    fck = (np.searchsorted(ck, edges[-1]) - np.searchsorted(ck, edges[0])) / (edges[-1] - edges[0])
    return miss, len(trans), len(counts), fck


def q_cycle(raw, t_from, f_ck):
    """One ck cycle of the divide-by-two's Q outputs for the sequence's ideal sources: q_p and q_n of the top end
    run on a phase grid of N_QPHASE points from the rising zero crossing of q_p - q_n, averaged over the run's
    last N_QAVG whole cycles after t_from, as Fourier series to N_QHARM at f_ck. Returns the two B-source
    expressions of time, the swing a side (peak to peak of q_p), the common mode and the series' largest
    departure from the averaged cycle."""
    t = raw["time"]
    qp, qn = raw["v(q_p)"], raw["v(q_n)"]
    c = rising(t, qp - qn, 0.0)
    c = c[c > t_from][-(N_QAVG + 1):]
    if c.size < 3:
        raise RuntimeError(f"the top end run gave {c.size} Q cycles after en: no source for the sequence")
    ph = np.arange(N_QPHASE) / N_QPHASE
    wave = {n: np.mean([np.interp(a + ph * (b - a), t, v) for a, b in zip(c[:-1], c[1:])], axis=0)
            for n, v in (("p", qp), ("n", qn))}
    w = 2 * np.pi * f_ck
    harm = np.arange(1, N_QHARM + 1)

    # A PWL source would put a breakpoint at each corner, and ngspice cuts the step after every
    # breakpoint: 24 corners a cycle cost 120 time points a ck cycle. A sum of sines has none.
    def series(v):
        x = np.fft.rfft(v) / N_QPHASE
        a, b = 2 * x.real[harm], -2 * x.imag[harm]
        fit = x.real[0] + (a @ np.cos(2 * np.pi * np.outer(harm, ph)) + b @ np.sin(2 * np.pi * np.outer(harm, ph)))
        terms = [f"{x.real[0]:.6f}"] + [f"{a[k - 1]:+.6f}*cos({k * w:.8e}*time){b[k - 1]:+.6f}*sin({k * w:.8e}*time)"
                                        for k in harm]
        return "\n+ ".join(terms), float(np.abs(fit - v).max())

    (sp, dev_p), (sn, dev_n) = series(wave["p"]), series(wave["n"])
    return (sp, sn, float(np.ptp(wave["p"])), float(np.mean(wave["p"] + wave["n"]) / 2), max(dev_p, dev_n))


def fdiv_reading(ck, fd, p):
    """f_osc = 2 p f_fdiv over the fdiv periods fd[0] -> fd[-1], and how many of them do not hold p ck rising
    edges."""
    counts = [count_between(ck, a, b) for a, b in zip(fd[:-1], fd[1:])]
    miss = sum(1 for c in counts if c != p)
    return (2 * p * (fd.size - 1) / (fd[-1] - fd[0]) if fd.size > 1 else None), miss, counts


def bisect_run(run_dir, header, netlist, vdd, corner, band, vctrl):
    """One bisection probe, the chain with the MMD at P_FIX (chain_fit.chain()): f_osc from fdiv and the step
    term of its time points over those fdiv periods, or None if the band does not divide. After T_CHAIN_SETTLE
    the transient holds N_FDIV + 2 fdiv periods at the band's lowest expected frequency (a divide-by-two on a
    small swing can start a period late: tt band 20 gave a 9.7 ns period that began before the start-up's end,
    then counted right); every period after the start-up must hold P_FIX ck rising edges, and at least N_FDIV of
    them must be there."""
    t_read = (N_FDIV + 2) * 2 * P_FIX / (F_LOW_SHARE * f_top_est(band, corner))
    try:
        ch = chain_fit.chain(run_dir, header, netlist, vdd, band, vctrl, ratio=P_FIX, tag=f"bisect_b{band:02d}",
                             t_settle=T_CHAIN_SETTLE, t_read=t_read, t_ramp=0.0)
    except chain_fit.NoDivision as why:
        print(f"tuning: bisection, band {band} at {vctrl:.3f} V: {why}", file=sys.stderr)
        return None
    counts = ch["counts"]
    if len(counts) < N_FDIV or any(c != P_FIX for c in counts):
        print(f"tuning: bisection, band {band} at {vctrl:.3f} V: ck edges per fdiv period {counts} against "
              f"{P_FIX}: does not divide", file=sys.stderr)
        return None
    raw = read_raw(Path(run_dir) / f"bisect_b{band:02d}.raw")
    fd = crossings(raw["time"], raw["v(fdiv)"], vdd / 2)
    fd = fd[fd > T_CHAIN_SETTLE]
    f_osc = 2 * P_FIX * ch["f_fdiv"]
    return f_osc, trap_error.step_term(raw["time"], fd[0], fd[-1], f_osc)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/tuning" / corner)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("tuning: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed (run through signoff)")
    ntext = Path(netlist).read_text().lower()
    missing = [c for c in ("bias_beta", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos", "tspc23", "mmd_ext",
                           "lo_count") if f".subckt {c} " not in ntext]
    if missing:
        sys.exit(f"tuning: cells missing from the bench's netlist: {', '.join(missing)} "
                 "(add them to the bench's cell list)")
    keys = dict(HEADER=header, NETLIST=netlist, ROOT=ROOT)
    v_lo, v_hi = V_LO, vdd - V_HI_BELOW_VDD
    out = {}

    # ---- 1. bands: static points of the oscillator chain, the window's two ends ----
    w0 = time.time()
    pts = [(c, v) for c in range(32) for v in (v_lo, v_hi)]
    f, e, ladder = trap_error.read_curves(run_dir, header, netlist, pts, "band", T_SETTLE, T_READ, vdd=vdd)
    w_band = time.time() - w0

    # the run's c: one band point read again at the fine step
    w0 = time.time()
    i_fit = 2 * FIT_POINT[0] + (FIT_POINT[1] == "hi")
    c_trap, _, _ = trap_error.fit_run(run_dir, header, netlist, pts[i_fit], f[i_fit], e[i_fit], T_SETTLE, T_READ,
                                      vdd=vdd)
    w_fit = time.time() - w0
    step_ppm = [trap_error.error_ppm(x, c_trap) for x in e]
    f = np.array([trap_error.correct(x, y, c_trap) for x, y in zip(f, e)])
    flo, fhi = f[0::2], f[1::2]
    rng = fhi - flo
    if np.any(rng <= 0):
        raise RuntimeError(f"bands {list(np.nonzero(rng <= 0)[0])} do not rise with vctrl")
    kv = rng / (v_hi - v_lo)
    ovl = [100 * (fhi[c + 1] - flo[c]) / min(rng[c], rng[c + 1]) for c in range(31)]
    for c in range(32):
        out[f"f_lo_b{c:02d}_ghz"] = flo[c] / 1e9
        out[f"f_hi_b{c:02d}_ghz"] = fhi[c] / 1e9
        out[f"kvco_b{c:02d}_mhz_v"] = kv[c] / 1e6
    out.update({"vctrl_lo_v": v_lo, "vctrl_hi_v": v_hi,
                "bias_vlo_v": ladder[0], "bias_vmid_v": ladder[1], "bias_vhi_v": ladder[2],
                "overlap_min_pct": min(ovl), "overlap_min_band": int(np.argmin(ovl)),
                "kvco_min_mhz_v": kv.min() / 1e6, "kvco_max_mhz_v": kv.max() / 1e6,
                "osc_low_ghz": flo.min() / 1e9, "osc_high_ghz": fhi.max() / 1e9,
                "trap_c": c_trap, "bands_step_err_max_ppm": max(step_ppm, key=abs),
                "sim_minutes_bands": w_band / 60, "sim_minutes_trap_fit": w_fit / 60})
    if os.environ.get("TUNING_ONLY") == "bands":      # while working: the band stage alone
        for k, v in out.items():
            print(f"{k} = {v:.6g}")
        return

    # ---- 2. ends: band 0 at the window's top, band 31 at its bottom, P = 7, lo_count on ck ----
    # each run reads the coverage at the divider's output (every fdiv period after en counted) and lo_count
    sv_lc = "v(fdiv) v(ck) v(cnt) v(stp) " + " ".join(f"v(g{k})" for k in range(7, -1, -1))
    lc_on = "xlc ck len vdd 0 g7 g6 g5 g4 g3 g2 g1 g0 lo_count"
    n_fd = int(np.ceil((LC_SKIP + N_LC + 4) / P_FIX)) + 1        # fdiv edges after en that cover the window
    # a dividing band stops on its n_fd-th fdiv edge, within n_fd P_FIX ck cycles after en; one that does not
    # stops on the oscillator's count a little later (ck cycles read in steps of 4), lo_count's window inside
    n_ck = n_fd * P_FIX + 4
    ends, w_ends = {}, 0.0
    for name, code, vc in (("top", 0, v_hi), ("bottom", 31, v_lo)):
        t_en = T_START + N_SET / f_top_est(code, corner)
        f_ck = 0.5 * F_LOW_SHARE * f_top_est(code, corner)
        deck = run_dir / f"tuning_lc_{name}.sp"
        deck.write_text(fill("tuning_seq.sp", CODE=code, VCTRL=f"{vc:.4f}", TSEQ=f"{t_en:.6e}",
                             TSTOP=f"{1.3 * (t_en + (LC_SKIP + N_LC + 4 + 2 * P_FIX) / f_ck):.6e}",
                             TMAX=f"{tmax_of(code, corner):.4e}", CNTSTOP=f"{n_fd - 0.5}",
                             CKSTOP=n_ck, RAW=f"lc_{name}.raw", LOCOUNT=lc_on,
                             SAVE=sv_lc + (" v(q_p) v(q_n)" if name == "top" else ""),
                             LOOKUP=lookup_sources([P_FIX], vdd), **keys))
        w0 = time.time()
        chain_fit.run_ngspice(deck, run_dir / f"tuning_lc_{name}.log")
        w_run = time.time() - w0
        w_ends += w_run
        raw = read_raw(run_dir / f"lc_{name}.raw")
        t = raw["time"]
        ckr = rising(t, raw["v(ck)"], vdd / 2)
        fd = rising(t, raw["v(fdiv)"], vdd / 2)
        fd = fd[fd > t_en]
        f_osc, miss, counts = fdiv_reading(ckr, fd, P_FIX)
        if f_osc is not None:
            e_end = trap_error.step_term(t, fd[0], fd[-1], f_osc)
            step_ppm.append(trap_error.error_ppm(e_end, c_trap))
            f_osc = trap_error.correct(f_osc, e_end, c_trap)
        owed = n_fd - 1                      # the periods a dividing band gives before the run stops
        if len(counts) < owed:               # a band that does not divide owes the periods it did not give
            miss += owed - len(counts)
        if miss:
            f_osc = None
            print(f"tuning: band {code} at {vc:.3f} V: {len(counts)} fdiv periods after en, ck edges per period "
                  f"{counts[:12]}{' ...' if len(counts) > 12 else ''} against {P_FIX}: {miss} miscounts of "
                  f"{max(owed, len(counts))}, no frequency read at the divider's output", file=sys.stderr)
        try:
            err, _ = lo_count_errors(raw, t_en, vdd)
        except RuntimeError as why:   # no ck to count: every count of the window is an error
            print(f"tuning: lo_count at the {name} band: {why}; {N_LC} errors", file=sys.stderr)
            err = N_LC
        ckr = ckr[ckr > t_en]
        ends[name] = dict(f=f_osc, step_ppm=step_ppm[-1] if f_osc is not None else None, miss=miss,
                          periods=max(owed, len(counts)), lc_err=err,
                          f_ck=(ckr.size - 1) / (ckr[-1] - ckr[0]) if ckr.size > 1 else 0.0,
                          t_en=t_en, minutes=w_run / 60)
        if name == "top":
            raw_top = raw
    if ends["top"]["f"] is None:
        raise RuntimeError("band 0 at the window's top does not divide right: no coverage reading at all")

    # ---- 3. bisection for the lowest band that divides, if band 31 does not (RV1) ----
    w0 = time.time()
    f_low, lowest, probes = ends["bottom"]["f"], 31, {}
    if f_low is None:
        # band 0 divides at the window's top (above) and is taken to divide at its bottom too (the same band's
        # swing); each probe halves the bands between the highest that failed and the lowest that divided
        good, bad = 0, 31
        for _ in range(BISECT):
            if bad - good <= 1:
                break
            mid = (good + bad) // 2
            probes[mid] = bisect_run(run_dir, header, netlist, vdd, corner, mid, v_lo)
            good, bad = (mid, bad) if probes[mid] is not None else (good, mid)
        if probes.get(good) is None:
            raise RuntimeError(f"no band below band 0 divides at {v_lo:.2f} V in {BISECT} bisection runs: no "
                               "cover_low reading")
        lowest = good
        f_low, e_low = probes[good]
        step_ppm.append(trap_error.error_ppm(e_low, c_trap))
        ends["bottom"]["step_ppm"] = step_ppm[-1]
        f_low = trap_error.correct(f_low, e_low, c_trap)
        print(f"tuning: band 31 does not divide at {v_lo:.2f} V (RV1); the lowest band that does is {lowest} "
              f"(bisection: {', '.join(f'{b} ' + ('divides' if f else 'no') for b, f in probes.items())}): "
              f"cover_low is read there; band 31's {ends['bottom']['periods']} periods count as miscounts",
              file=sys.stderr)
    w_bisect = time.time() - w0
    f_high = ends["top"]["f"]
    chain_miss = ends["top"]["miss"] + ends["bottom"]["miss"]
    out.update({"cover_high_ghz": f_high / 1e9, "cover_low_ghz": f_low / 1e9,
                "cover_high_margin_mhz": f_high / 1e6 - 3000, "cover_low_margin_mhz": 2880 - f_low / 1e6,
                "lowest_dividing_band": lowest,
                "cover_high_step_ppm": ends["top"]["step_ppm"], "cover_low_step_ppm": ends["bottom"]["step_ppm"],
                "step_err_max_ppm": max(step_ppm, key=abs),
                # the divider's reading against the tank's static one of the same point (the two stages agree)
                "cover_high_vs_tank_ppm": 1e6 * (f_high / fhi[0] - 1),
                "cover_low_vs_tank_ppm": 1e6 * (f_low / flo[lowest] - 1),
                "chain_periods_judged": ends["top"]["periods"] + ends["bottom"]["periods"],
                "chain_miscounts": chain_miss,
                "lo_count_f_ck_top_ghz": ends["top"]["f_ck"] / 1e9,
                "lo_count_f_ck_bottom_ghz": ends["bottom"]["f_ck"] / 1e9,
                "lo_count_cycles_judged": 2 * N_LC,
                "lo_count_errors": ends["top"]["lc_err"] + ends["bottom"]["lc_err"]})

    # ---- 4. ratio sequence on cml2cmos and the MMD, driven at the top of the range (the word follows the
    # simulated fdiv); q_p/q_n: one cycle of the top end run's own, at f_ck = cover_high / 2 ----
    seq = ratio_sequence()
    f_ck = f_high / 2
    qp, qn, q_swing, q_cm, q_dev = q_cycle(raw_top, ends["top"]["t_en"], f_ck)
    t_seq = T_START + N_SET / f_top_est(0, corner)
    deck = run_dir / "tuning_seq_mmd.sp"
    deck.write_text(fill("tuning_seq_mmd.sp", TSEQ=f"{t_seq:.6e}",
                         TSTOP=f"{1.3 * (t_seq + (sum(seq) + 3 * 14) / f_ck):.6e}",
                         TMAX=f"{1 / (PTS_CK * f_ck):.4e}", CNTSTOP=f"{len(seq) + 1.5}", RAW="seq.raw",
                         QP=qp, QN=qn, LOOKUP=lookup_sources(seq, vdd), **keys))
    w0 = time.time()
    chain_fit.run_ngspice(deck, run_dir / "tuning_seq_mmd.log")
    w_seq = time.time() - w0
    seq_miss, n_trans, n_seq, fck_seq = seq_measure(read_raw(run_dir / "seq.raw"), seq, t_seq, vdd)

    out.update({
        "seq_periods_judged": n_seq,
        "seq_miscounts": seq_miss,
        "ratio_transitions": n_trans,
        "seq_f_ck_ghz": fck_seq / 1e9,
        "seq_q_swing_v": q_swing,
        "seq_q_cm_v": q_cm,
        "seq_q_series_dev_mv": 1e3 * q_dev,
        "div_miscounts": chain_miss + seq_miss,
        "sim_minutes_ends": w_ends / 60,
        "sim_minutes_ends_top": ends["top"]["minutes"],
        "sim_minutes_ends_bottom": ends["bottom"]["minutes"],
        "sim_minutes_bisect": w_bisect / 60,
        "sim_minutes_seq": w_seq / 60,
        "sim_minutes_total": (w_band + w_fit + w_ends + w_bisect + w_seq) / 60,
    })
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError) as exc:
        print(f"tuning: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
