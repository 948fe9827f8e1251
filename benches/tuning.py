#!/usr/bin/env python3
"""tuning: sign-off bench of the band array, the divider chain and lo_count at one corner (rows cover_low,
cover_high, band_overlap, divider_counts; DR2, DR6, DR10, DR11).

Chain (benches/tuning_chain.sp): bias_beta -> vco + coil -> div2_cml -> (I) lo_buf -> mixer_load,
(Q) cml2cmos -> ck -> mmd -> fdiv. Three ngspice runs, one after another, one thread each:

1. bands (benches/tuning_band.sp): the 32 bands, one transient each, P = 7, vctrl at 0.30 V, the window's
   middle and vdd - 0.29 V (the pump's compliance at this corner's vdd), stepped by count of fdiv edges
   (after E3 and E5; the run stops at E7). Each level holds one fdiv period of settling (14 oscillator
   cycles less the step; at least N_SET, counted on ck = f_osc / 2, else the bench fails) and one measured
   period: f_osc = 2 P / (E_b - E_a), crossings interpolated at vdd / 2. Every fdiv period from E2 to E7
   (the three levels and the steps between them) must hold P ck rising edges; each one that does not is a
   miscount.
2. sequence (benches/tuning_seq.sp): band 0 at vdd - 0.29 V (the top band's highest frequency); the word
   follows a counter of the simulated fdiv edges (XSPICE) through a fixed pseudo-random sequence of 7..14
   that holds every ordered transition (an Eulerian circuit of the complete digraph with self-loops, its
   edge order from SEED). The word put on P after fdiv edge k sets the period from edge k + 1 to k + 2
   (benches/gen_mmd_seq.py, the MMD's convention); each period is judged by counting its ck rising edges.
   The run stops by count (the counter past the sequence).
3. lo_count (benches/tuning_seq.sp with lo_count on ck): band 0 at vdd - 0.29 V and band 31 at 0.30 V
   (the highest and lowest ck), P = 7, lo_count enabled after start-up; each run stops by count of fdiv.

lo_count is judged by sampling its Gray outputs 3/4 of a ck period after each ck rising edge (one sample a
cycle, N_LC cycles): each sample must be one count (modulo 16) above the one before; each one that is not
is a count error.

Prints `name = number` (only measured values) and exits non-zero if a run or a measurement failed.
Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD.
"""
import os
import random
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spice_raw import read_raw, crossings  # noqa: E402

SEED = 20261220                 # order of the transitions in the ratio sequence
P_FIX = 7                       # fixed ratio of the band runs: the shortest fdiv period, the cheapest run
N_SET = 12                      # oscillator cycles of settling (at least) before each measured fdiv period
EDGES = 7                       # fdiv rising edges a band run holds (the deck steps vctrl after E3 and E5)
LEVELS = ((2, 3), (4, 5), (6, 7))   # measured fdiv periods E2->E3 (0.30 V), E4->E5 (middle), E6->E7 (top)
T_STEP_DELAY = 0.3e-9           # vctrl's step ends this long after its fdiv edge (flop delay and ramp)
T_START = 5e-9                  # start-up of bias, oscillator and dividers before the first fdiv edge
PTS_CYCLE = 50                  # time points an oscillator cycle (trap): the maximum step
N_LC = 96                       # ck cycles of lo_count judged in each of the sequence and bottom runs
LC_SKIP = 4                     # ck cycles after en before lo_count is judged (the gate and ring start)
F_TOP_TT = 3.25e9               # expected top of band 0 at tt; one band is about 0.56 % lower
BAND_STEP = 0.9944
CORNER_F = {"tt": 1.0, "ss_hot": 0.95, "ff_cold": 1.06}   # cap_cmim wcs / bcs shift the whole array
F_LOW_SHARE = 0.88              # a band's lowest frequency is above this share of its expected top
RATIOS = list(range(7, 15))


def f_top_est(code, corner):
    return F_TOP_TT * CORNER_F.get(corner, 1.0) * BAND_STEP ** code


def band_run(code, corner):
    """Maximum step (PTS_CYCLE points a cycle at the band's highest expected frequency) and a stop time that
    only bounds a broken run: the run ends by count, at the seventh fdiv edge (stop when)."""
    f_hi = f_top_est(code, corner) * 1.03
    t_edges = T_START + EDGES * 2 * P_FIX / (F_LOW_SHARE * f_top_est(code, corner))
    return 1.0 / (PTS_CYCLE * f_hi), 1.5 * t_edges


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
    text = (ROOT / "benches" / template).read_text()
    for k, v in keys.items():
        text = text.replace(f"@{k}@", str(v))
    return text


def run_ngspice(deck, log):
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=open(log, "w"),
                         stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [l for l in text.splitlines() if "error" in l.lower() and "no error" not in l.lower()
           or "timestep too small" in l.lower()]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {deck.name}: exit {res.returncode}; {bad[:5]}; see {log}")


def rising(t, v, level):
    return crossings(t, v, level, rising=True)


def count_between(edges, a, b):
    """Number of edges in (a, b]."""
    return int(np.searchsorted(edges, b, side="right") - np.searchsorted(edges, a, side="right"))


def band_measure(raw, code, vdd):
    t = raw["time"]
    ck = rising(t, raw["v(ck)"], vdd / 2)
    fd = rising(t, raw["v(fdiv)"], vdd / 2)
    if fd.size < EDGES:
        raise RuntimeError(f"band {code}: {fd.size} fdiv edges, {EDGES} needed")
    e = np.concatenate(([np.nan], fd[:EDGES]))        # e[k] = E_k
    if ck.size <= N_SET // 2:
        raise RuntimeError(f"band {code}: no ck")
    freqs, vcs = [], []
    for lev, (a, b) in enumerate(LEVELS):
        begin = ck[0] if lev == 0 else e[a - 1] + T_STEP_DELAY     # start-up, or the end of the vctrl step
        if count_between(ck, begin, e[a]) < N_SET // 2:
            raise RuntimeError(f"band {code}: fewer than {N_SET} oscillator cycles of settling before E{a}")
        freqs.append(2 * P_FIX / (e[b] - e[a]))
        vcs.append(float(np.interp(0.5 * (e[a] + e[b]), t, raw["v(vctrl)"])))
    # every fdiv period from the first measured one on (E2 -> E7, steps included): P ck rising edges each
    counts = [count_between(ck, e[k], e[k + 1]) for k in range(2, EDGES)]
    miscounts = sum(1 for c in counts if c != P_FIX)
    if miscounts:   # a frequency read over a miscounted period is no reading (tt band 21 read 2.63 GHz so)
        raise RuntimeError(f"band {code}: {miscounts} of {len(counts)} fdiv periods miscounted")
    ladder = [float(np.interp(e[2], t, raw[n])) for n in ("v(vlo)", "v(vmid)", "v(vhi)")]
    return freqs, vcs, miscounts, len(counts), ladder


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
    judged = [x for x in expect]
    trans = {(judged[i], judged[i + 1]) for i in range(len(judged) - 1)}
    fck = (ck[ck > edges[0]][:-1].size) / (edges[-1] - edges[0]) if False else \
        (np.searchsorted(ck, edges[-1]) - np.searchsorted(ck, edges[0])) / (edges[-1] - edges[0])
    return miss, len(trans), len(counts), fck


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
    missing = [c for c in ("bias_beta", "vco", "div2_cml", "lo_buf", "cml2cmos", "tspc23", "mmd_ext",
                           "lo_count") if f".subckt {c} " not in ntext]
    if missing:
        sys.exit(f"tuning: cells missing from the bench's netlist: {', '.join(missing)} "
                 "(add them to the bench's cell list)")
    keys = dict(HEADER=header, NETLIST=netlist, ROOT=ROOT)
    t_begin = time.process_time()
    cpu = 0.0

    # ---- 1. bands (TUNING_BANDS="0,31" runs a few while working: then no coverage figures) ----
    codes = [int(c) for c in os.environ.get("TUNING_BANDS", ",".join(map(str, range(32)))).split(",")]
    ctl = []
    for code in codes:
        tmax, tstop = band_run(code, corner)
        ctl += [f"alterparam code={code}", "reset", "stop when v(a7) > 0.5",
                f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
                f"write band_{code:02d}.raw v(fdiv) v(ck) v(vctrl) v(vlo) v(vmid) v(vhi)",
                "destroy all", "delete all"]
    deck = run_dir / "tuning_band.sp"
    deck.write_text(fill("tuning_band.sp", CONTROL="\n".join(ctl), **keys))
    for f in run_dir.glob("band_*.raw"):
        f.unlink()
    w0 = time.time()
    run_ngspice(deck, run_dir / "tuning_band.log")
    w_band = time.time() - w0

    flo, fmid, fhi, kv, vlev = [], [], [], [], None
    miscounts, periods = 0, 0
    ladder = None
    failed = []          # bands whose divider gave no reading: every period they owed counts as a miscount
    for code in list(codes):
        raw = read_raw(run_dir / f"band_{code:02d}.raw")
        try:
            (f0, f1, f2), (v0, v1, v2), mc, n, lad = band_measure(raw, code, vdd)
        except RuntimeError as err:
            print(f"tuning: {err}: no frequency read at the divider's output; {EDGES - 2} miscounts",
                  file=sys.stderr)
            failed.append(code)
            miscounts += EDGES - 2
            periods += EDGES - 2
            continue
        flo.append(f0)
        fmid.append(f1)
        fhi.append(f2)
        kv.append(min((f1 - f0) / (v1 - v0), (f2 - f1) / (v2 - v1)))
        miscounts += mc
        periods += n
        vlev = (v0, v1, v2)
        if ladder is None:
            ladder = lad
    codes = [c for c in codes if c not in failed]
    if not codes:
        raise RuntimeError("no band gave a frequency at the divider's output")
    flo, fmid, fhi = np.array(flo), np.array(fmid), np.array(fhi)
    ovl = []
    for c in range(len(codes) - 1):
        rng = min(fhi[c] - flo[c], fhi[c + 1] - flo[c + 1])
        ovl.append(100 * (fhi[c + 1] - flo[c]) / rng)
    ovl = ovl or [float('nan')]

    if os.environ.get("TUNING_ONLY") == "bands":      # while working: no sequence, no lo_count
        for i, c in enumerate(codes):
            print(f"f_lo_b{c:02d}_ghz = {flo[i] / 1e9:.6g}\nf_mid_b{c:02d}_ghz = {fmid[i] / 1e9:.6g}\n"
                  f"f_hi_b{c:02d}_ghz = {fhi[i] / 1e9:.6g}\nkvco_b{c:02d}_mhz_v = {kv[i] / 1e6:.6g}")
        print(f"band_miscounts = {miscounts}\nband_periods_judged = {periods}\nsim_minutes_bands = {w_band / 60:.3g}")
        for k, v in zip(("bias_vlo_v", "bias_vmid_v", "bias_vhi_v"), ladder):
            print(f"{k} = {v:.4g}")
        return

    # ---- 2. ratio sequence at band 0, window top (the word follows the simulated fdiv) ----
    seq = ratio_sequence()
    sv_seq = "v(fdiv) v(ck) v(ratio) v(cnt)"
    sv_lc = "v(fdiv) v(ck) v(cnt) " + " ".join(f"v(g{k})" for k in range(7, -1, -1))
    lc_pin = "clc ck 0 4f                            ; lo_count's ck pin (NAND 0.6u + 0.8u) and its wire"
    lc_on = "xlc ck len vdd 0 g7 g6 g5 g4 g3 g2 g1 g0 lo_count"
    t_seq = T_START + N_SET / f_top_est(0, corner)
    f_ck_slow = 0.5 * F_LOW_SHARE * f_top_est(0, corner)
    tmax0 = band_run(0, corner)[0]
    deck = run_dir / "tuning_seq.sp"
    deck.write_text(fill("tuning_seq.sp", CODE=0, VCTRL=f"{vdd - 0.29:.4f}", TSEQ=f"{t_seq:.6e}",
                         TSTOP=f"{1.3 * (t_seq + (sum(seq) + 3 * 14) / f_ck_slow):.6e}", TMAX=f"{tmax0:.4e}",
                         CNTSTOP=f"{len(seq) + 1.5}", RAW="seq.raw", SAVE=sv_seq, LOCOUNT=lc_pin,
                         LOOKUP=lookup_sources(seq, vdd), **keys))
    w0 = time.time()
    run_ngspice(deck, run_dir / "tuning_seq.log")
    w_seq = time.time() - w0
    raw = read_raw(run_dir / "seq.raw")
    seq_miss, n_trans, n_seq, fck_seq = seq_measure(raw, seq, t_seq, vdd)

    # ---- 3. lo_count at band 0 (window top) and band 31 (window bottom), P = 7 ----
    lc = {}
    w_lc = 0.0
    for name, code, vc in (("top", 0, vdd - 0.29), ("bottom", 31, 0.30)):
        t_en = T_START + N_SET / f_top_est(code, corner)
        f_ck = 0.5 * F_LOW_SHARE * f_top_est(code, corner)
        n_fd = int(np.ceil((LC_SKIP + N_LC + 4) / P_FIX)) + 1        # fdiv edges after en that cover the window
        deck = run_dir / f"tuning_lc_{name}.sp"
        deck.write_text(fill("tuning_seq.sp", CODE=code, VCTRL=f"{vc:.4f}", TSEQ=f"{t_en:.6e}",
                             TSTOP=f"{1.3 * (t_en + (LC_SKIP + N_LC + 4 + 2 * P_FIX) / f_ck):.6e}",
                             TMAX=f"{band_run(code, corner)[0]:.4e}", CNTSTOP=f"{n_fd + 0.5}",
                             RAW=f"lc_{name}.raw", SAVE=sv_lc, LOCOUNT=lc_on,
                             LOOKUP=lookup_sources([P_FIX], vdd), **keys))
        w0 = time.time()
        run_ngspice(deck, run_dir / f"tuning_lc_{name}.log")
        w_lc += time.time() - w0
        raw = read_raw(run_dir / f"lc_{name}.raw")
        t = raw["time"]
        ckr = rising(t, raw["v(ck)"], vdd / 2)
        ckr = ckr[ckr > t_en]
        try:
            err, _ = lo_count_errors(raw, t_en, vdd)
        except RuntimeError as why:   # no ck to count: every count of the window is an error
            print(f"tuning: lo_count at the {name} band: {why}; {N_LC} errors", file=sys.stderr)
            err = N_LC
        lc[name] = (err, (ckr.size - 1) / (ckr[-1] - ckr[0]) if ckr.size > 1 else 0.0)

    # ---- figures ----
    out = {}
    for i, c in enumerate(codes):
        out[f"f_lo_b{c:02d}_ghz"] = flo[i] / 1e9
        out[f"f_mid_b{c:02d}_ghz"] = fmid[i] / 1e9
        out[f"f_hi_b{c:02d}_ghz"] = fhi[i] / 1e9
        out[f"kvco_b{c:02d}_mhz_v"] = kv[i] / 1e6
    out.update({
        "vctrl_lo_v": vlev[0], "vctrl_mid_v": vlev[1], "vctrl_hi_v": vlev[2],
        "bias_vlo_v": ladder[0], "bias_vmid_v": ladder[1], "bias_vhi_v": ladder[2],
        "cover_low_ghz": flo.min() / 1e9,
        "cover_high_ghz": fhi.max() / 1e9,
        "cover_low_margin_mhz": 2880 - flo.min() / 1e6,
        "cover_high_margin_mhz": fhi.max() / 1e6 - 3000,
        "overlap_min_pct": min(ovl),
        "kvco_min_mhz_v": min(kv) / 1e6,
        "kvco_max_mhz_v": max(kv) / 1e6,
        "band_periods_judged": periods,
        "band_miscounts": miscounts,
        "bands_not_dividing": len(failed),
        "seq_periods_judged": n_seq,
        "seq_miscounts": seq_miss,
        "ratio_transitions": n_trans,
        "seq_f_ck_ghz": fck_seq / 1e9,
        "div_miscounts": miscounts + seq_miss,
        "lo_count_f_ck_top_ghz": lc["top"][1] / 1e9,
        "lo_count_f_ck_bottom_ghz": lc["bottom"][1] / 1e9,
        "lo_count_cycles_judged": 2 * N_LC,
        "lo_count_errors": lc["top"][0] + lc["bottom"][0],
        "sim_minutes_bands": w_band / 60,
        "sim_minutes_seq": w_seq / 60,
        "sim_minutes_lo_count": w_lc / 60,
    })
    if codes != list(range(32)):
        for k in ("cover_low_ghz", "cover_high_ghz", "cover_low_margin_mhz", "cover_high_margin_mhz",
                  "overlap_min_pct", "div_miscounts"):
            del out[k]
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError) as exc:
        print(f"tuning: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
