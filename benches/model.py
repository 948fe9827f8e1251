#!/usr/bin/env python3
"""Model bench: the blocks measured at one corner into the model's schema, then the model and the logic run on them.

Every figure of model/blocks.py is read from transistor decks at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST),
one ngspice run after another, one thread each:

- bias (benches/lib/model_bias.sp): bias_beta's operating point: I_unit (a mirror of the nbias diode at the
  diode's own drain voltage), vlo, vmid, vhi.
- oscillator: f_osc at bands BANDS and N_LEVELS vctrl across the pump's window, each point its own operating
  point with vctrl a DC source through the filter's network (benches/lib/chain_fit.py, curves()), each frequency
  corrected for the trapezoidal step from its own time points with c fitted once a run on band FIT_BAND at the
  window's top (benches/lib/trap_error.py); the varactors' capacitance seen from vctrl under oscillation at
  C_LEVELS points (a 20 mV ramp up and back over 30 ns each, the source on vctrl: chain_fit's deck, ramp and
  method, band 16), the divide-by-two's and cml2cmos's delays from the first of those runs.
- dividers: the multi-modulus divider alone on an ideal ck at the oscillator's ck frequency, the words 7..14
  once each, P changed just after each fdiv rising edge; delay from ck rising to the fdiv rising edge that ends
  a period of each ratio; the counts are checked against the words (benches/lib/model_mmd.sp).
- detector and pump: one transient a skew state, the divider's edge moved each cycle by e (PWL) and shaped as
  fdiv (low one ck period before each rising edge, as the MMD makes it), vcp held at vmid, pump code PUMP_CODE,
  the replica held at its lock point: the charge per reference period against e, in the skewed states in
  E_FINE steps over the MASH's span around the lock point ((0,1) out, then back down to BACK_TO, each point
  there averaged over two cycles; then again around e = T/2 - tau1 in KINK_STEP steps, a second deck),
  tau1 and tau2 from the up pulse's width at e = 0 in (0,0) and (1,1), the mclk and rck delays; the leakage
  with hold (benches/lib/model_pump.sp). Then the same with the replica free in each skewed state, a 0.2 ns step
  of e from the lock point: the charge's change over the held curve's (pump_free_*, Pump.free_gain). The
  pump's compliance: each side's current into vcp against vcp, that side held on and the replica free, DC
  sweeps at COMPLIANCE_CODES (benches/lib/model_compliance.sp, Pump.compliance).
- filter: .ac of the pump in its locked steady state, cells/lpf.sp and the varactors' measured capacitance on
  vctrl; the elements R1, C1, C2, R3, C3 and the replica's RC fitted to the impedance at vcp and the transfer
  to vctrl (benches/lib/model_filter.sp).
- noise: the oscillator's tank current noise by .noise at OSC_BIAS_POINTS points of its cycle (tank nodes held at
  the cycle's voltages, benches/lib/model_oscnoise.sp) and its impulse sensitivity function from ISF_KICKS small
  charge kicks in one transient (the chain through the filter's network, band 16, the window's middle), combined
  into L(f); the pump's output current noise in lock: the two sources' difference current with both pumping
  into vcp and the replica amplifier closed (.noise through a current-controlled source, benches/lib/
  model_cpnoise.sp), weighted by the on-time at each state's lock point; the reference path (the kit flop's first clock inverter)
  and the divider's clock (cml2cmos's first inverter) as edge jitter: .noise at the switching point over the
  edge's slope (benches/lib/model_jitter.sp); the varactors' gate bias (RV14): each group's gain from DC
  currents into vga and vgb in the chain at the ends of the lock points' range, and .noise of each group's mean gate voltage
  with their cross spectrum (benches/lib/model_gatenoise.sp).

The minutes of each step are printed (`minutes_*`); at tt, through `signoff sim` beside the two other corners'
runs, the measurements took 13.0 minutes of ngspice on one thread (the pump's curves 5.4, its free replica
2.6, the compliance 0.4), the model 0.9 and the logic's two lock cases 1.7: 15.6 in all.

It writes blocks.json in $SIGNOFF_DIR, prints each measured figure as `name = number`, then runs the model
(model.rows) and the logic's harness on that file for the loop's rows. A missing model or harness is a failure:
the bench exits non-zero whenever a figure it owes is missing. `--measure-only` (or MODEL_MEASURE_ONLY=1) stops
after blocks.json, and `--out` copies it: tests/cases/blocks_{corner}.json are made so (`make blocks`).

Run by signoff as bench `model` (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD,
SIGNOFF_TEMP); by hand the header and netlist come as for benches/loop.py (tt from the kit, or the
SIGNOFF_* variables pointed at a header and a netlist).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit, schematic, trap_error  # noqa: E402
from benches.lib.spice_raw import crossings, read_raw  # noqa: E402
from model.blocks import SKEW_STATES, Bias, Blocks, Detector, Dividers, Filter, Noise, Oscillator, Pump  # noqa: E402
from model.channels import F_REF  # noqa: E402

T_REF = 1.0 / F_REF
LIB = ROOT / "benches/lib"

# oscillator: bands across the array (higher code, lower frequency), vctrl levels across the pump's window
BANDS = (0, 8, 16, 24, 31)
N_LEVELS = 4
OSC_SETTLE, OSC_READ = 6e-9, 6e-9        # the loop bench's fit: within about 0.02 % of a 12 + 12 ns reading
CURVE_READ = 4e-9                        # the curves read 10 cycles at least; the 2 ns saved pay for the fit's
                                         # fine run (band 0 at tt drifts under 70 ppm after 7 ns)
FIT_BAND = 16                            # the run's c: this band at the window's top, read again at the fine step
FIT_PPC = 200                            # the fine step, points a cycle (RP3: c from 50 and 200; at 100, c read
                                         # 0.2 % higher at tt, 3 ppm in a corrected frequency, 0.3 minutes less)
C_LEVELS = 3                             # varactor capacitance read at the window's ends and middle
PUMP_CODE = 20                           # Icp = 40 I_unit / 8, the nominal 100 uA
E_MAX = 3.5e-9                           # phase error swept up to +-E_MAX in the skewed states: their lock point
                                         # (about +-2.3 ns at ss_hot) plus the MASH's 1.38 ns
PULSE_END = 3.3e-9                       # a cycle's pulses end within this of its later edge (clock to Q, tau1 + tau2
                                         # up to 2.9 ns, the pump's settling)
E_STEP = 0.25e-9                         # the coarse step: (0,0), (1,1) and the skewed states' inner side
E_FINE = 0.15e-9                         # the skewed states over the MASH's span around their lock point (tau2 -+
                                         # 1.38 ns over the corners: 0.24 to 3.62 ns from 0), swept out (and
                                         # back in BACK: each point read twice, from either side, averaged)
E_FINE_FROM = 0.2e-9                     # the fine part starts this far from e = 0 (the edges' coincidence)
E_INNER = 1.0e-9                         # skewed states: coarse from this far on the other side of 0 (acquisition
                                         # only; the model continues the curve along its outer 1 ns)
BACK = ("01",)                           # states swept back over the fine part too: the two reads of a point
                                         # differed by 0.19 fC rms (0.44 at most) in (0,1) at ss_hot after the
                                         # kink at T/2 - tau1, by 0.023 / 0.060 / 0.024 fC rms in (1,0) at tt /
                                         # ss_hot / ff_cold (reltol 1e-4), so (1,0) is read once
BACK_TO = 2.6e-9                         # the back sweep stops here: the kink (3.14 to 3.29 ns over the corners)
                                         # and the span's outer end with 0.5 ns to spare; below it the two reads
                                         # agreed within 0.02 fC rms at tt, and a model run on the out reads alone
                                         # moved inband_delta_db by 0.005 dB
KINK_STEP = 20e-12                       # (0,1) again around T/2 - tau1 (a second deck): the bump where the
KINK_HALF = 0.12e-9                      # reference's falling edge meets its flop's reset is 100 ps wide at tt,
                                         # 140 ps at ss_hot, centred 30 to 40 ps before T/2 - tau1
E_UNSKEWED = {"00": 0.5e-9, "11": 1.5e-9}    # (0,0): e = 0 for tau1 and integer mode; (1,1): the MASH's span
                                             # around 0 (skew off, integer and fractional) with margin
CLK_Q_MAX = 0.6e-9                       # a flop's clock to Q (0.27 ns at tt), with margin
LEAD_CYCLES = 1                          # the first cycle after the operating point is not read
FREE_STEP = 0.2e-9                       # the free replica's check: a step of the phase error from the lock point,
FREE_LEAD = 2                            # held cycles (the first after the operating point clears the flops), then
FREE_PRE, FREE_POST = 12, 16             # free ones before and after the step; the first 8 before it and FREE_SKIP
FREE_SKIP = 6                            # after it are not read: the holder's zero (about 20 ns) settles vdum from
                                         # its tie to its own level, 3 to 9 mV lower at ss_hot
FREE_RELTOL = 1e-3                       # a 20 fC step read over 13 cycles: the curve's reltol is not needed
COMPLIANCE_CODES = (0, 16, 32, 48, 64, 96, 127)   # the trim's codes (29 to 40 at tt and ss_hot) and the
                                                  # override's whole range
COMPLIANCE_STEP = 0.01                   # V
LOCK_EST = {"00": 0.0, "11": 0.0, "01": 2.0e-9, "10": -2.0e-9}   # tau2 is 1.6 to 2.3 ns at every corner
MMD_WORDS = [7, 12, 9, 14, 8, 11, 13, 10]   # each ratio once (at tt the same ratio's edges agreed within 3 ps)
LOCK_SPAN = 1.38e-9                      # the MASH's phase error, under 2 ck periods (model/linear.py)
ISF_KICKS = 24                           # charge kicks spread over the cycle, one every ISF_GAP cycles
ISF_GAP = 6
ISF_Q = 20e-15                           # C a kick (about 1 % of the tank's swing): small signal, well above
                                         # the time step's noise
ISF_PPC = 100                            # time points a cycle for the kicked run (at 50 the ISF's average, which
                                         # sets the flicker's share, read 3.4 times its value)
OSC_BIAS_POINTS = 8
PUMP_WHITE_F = 300e6                     # the pump's noise is white here (above its flicker and the replica loop)
ISF_HARMONICS = 3                        # the ISF's Fourier series, fitted to the kicks
NOISE_F = (1e3, 10e9)                    # .noise from 1 kHz (offsets) to past the oscillator (its white level)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------- helpers ------

def fill(template, **tokens):
    """A deck from a template of benches/lib with @NAME@ tokens."""
    text = (LIB / template).read_text()
    for k, v in tokens.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template}: tokens left unfilled: {sorted(set(left))}")
    return text


def run_deck(run_dir, name, text):
    """Write and run one deck in the run folder; return its log. Raise if ngspice failed or complained."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    try:
        chain_fit.run_ngspice(deck, run_dir / f"{name}.log")
    except RuntimeError as exc:
        raise BenchError(str(exc)) from exc
    return (run_dir / f"{name}.log").read_text(errors="replace")


def echoed(log, name):
    """The value of `name = number` echoed by a deck (the last one); raise if missing or not a number."""
    m = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", log)
    if not m:
        raise BenchError(f"the deck printed no {name}")
    v = float(m[-1])
    if not np.isfinite(v):
        raise BenchError(f"{name} = {m[-1]}")
    return v


def bits_lines(prefix, code, n, vdd):
    return "\n".join(f"v{prefix}{k} {prefix}{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(n - 1, -1, -1))


def pwl_text(pts):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)


def edge_pwl(vdd, rises, high, edge):
    """A pulse train as PWL points: rising at `rises`, high for `high`, `edge` rise and fall."""
    pts = [(0.0, 0.0)]
    for t0 in rises:
        pts += [(t0, 0.0), (t0 + edge, vdd), (t0 + high, vdd), (t0 + high + edge, 0.0)]
    return pts


def read_noise(path):
    """wrdata of a .noise run (frequency, onoise_spectrum): arrays f, PSD (units^2/Hz)."""
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1] ** 2


# ------------------------------------------------------------------------------------------------ bias -------

def measure_bias(run_dir, header, netlist, vdd):
    log = run_deck(run_dir, "bias", fill("model_bias.sp", HEADER=header, NETLIST=netlist))
    return dict(i_unit=echoed(log, "i_unit"), vlo=echoed(log, "vlo"), vmid=echoed(log, "vmid"), vhi=echoed(log, "vhi"))


# ----------------------------------------------------------------------------------- detector and pump -------

def e_sequence(state="01"):
    """Phase errors of the pump run's cycles in skew state `state`: one lead-in cycle, then
    - (0,0) and (1,1): -E_UNSKEWED..+E_UNSKEWED, E_STEP a cycle;
    - (0,1) (lock at +tau2): -E_INNER..0 at E_STEP, then E_FINE_FROM..E_MAX at E_FINE and, for the states in
      BACK, back down to BACK_TO (each of those fine points twice, once from either side, averaged by
      measure_pump);
      (1,0) the mirror.
    The divider's period changes by E_STEP at most from one cycle to the next (less than the MASH moves it)."""
    if state in E_UNSKEWED:
        n = int(round(E_UNSKEWED[state] / E_STEP))
        seq = [k * E_STEP for k in range(-n, n + 1)]
    else:
        coarse = [-E_INNER + k * E_STEP for k in range(int(round(E_INNER / E_STEP)) + 1)]
        n = int(round((E_MAX - E_FINE_FROM) / E_FINE))
        out = [E_FINE_FROM + k * E_FINE for k in range(n + 1)]
        seq = coarse + out + ([x for x in out[-2::-1] if x >= BACK_TO - 1e-15] if state in BACK else [])
        if state == "10":
            seq = [-x for x in seq]
    seq = seq[:1] * LEAD_CYCLES + seq
    return [round(v / 1e-12) * 1e-12 + 0.0 for v in seq]


def fdiv_pwl(vdd, rises, t_low, edge):
    """The divider's output as the MMD makes it: high from each rising edge until t_low before the next, low for
    t_low (one ck period, cells/mmd.sp); the last cycle as if the next edge came a reference period later."""
    pts = [(0.0, 0.0)]
    for k, t0 in enumerate(rises):
        nxt = rises[k + 1] if k + 1 < len(rises) else t0 + T_REF
        pts += [(t0, 0.0), (t0 + edge, vdd), (nxt - t_low, vdd), (nxt - t_low + edge, 0.0)]
    return pts


def pump_cycles(run_dir, header, netlist, vdd, seqs, t_low, tag, lead=LEAD_CYCLES, free=False):
    """One model_pump.sp deck with one transient a state of `seqs` ({state: e sequence}); per state the raw file,
    the read cycles' (charge, up's on-time, dn's on-time) by e in cycle order, and the e of the cycles left out
    (the first `lead` cycles are not read). free: the replica's ties opened after the lead cycles, so it follows
    the cycles as in the loop. Returns (the deck's log, {state: (raw, pts, dropped)})."""
    t0 = 4e-9
    runs = [f"option reltol={FREE_RELTOL}"] if free else []
    n_max = max(len(v) for v in seqs.values())
    ref_rises = [t0 + k * T_REF for k in range(n_max + 1)]
    ref = pwl_text(edge_pwl(vdd, ref_rises, T_REF / 2, 20e-12))
    for st, seq in seqs.items():
        div = fdiv_pwl(vdd, [t0 + k * T_REF + e for k, e in enumerate(seq)], t_low, 30e-12)
        t_stop = t0 + len(seq) * T_REF + 1e-9
        runs += [f"alter vsr dc={vdd * int(st[0])}", f"alter vsd dc={vdd * int(st[1])}",
                 f"alter @vdiv[pwl] = [ {pwl_text(div)} ]"]
        if free:
            t_free = t0 + lead * T_REF - 1e-9
            runs.append(f"alter @vfix[pwl] = [ 0 1 {t_free:.4e} 1 {t_free + 20e-12:.4e} 0 ]")
        runs += [
                 f"tran 20p {t_stop:.4e} 0 20p",
                 f"write {tag}_{st}.raw v(ref) v(div) v(up) v(dn) v(mclk) v(rck) i(vmeas) v(xpfd.r_clkneg)",
                 "destroy all"]
    text = fill("model_pump.sp", HEADER=header, NETLIST=netlist, CODE=PUMP_CODE, REF=ref,
                BITS=bits_lines("icp", PUMP_CODE, 7, vdd), RUNS="\n".join(runs), VDD=vdd)
    log = run_deck(run_dir, tag, text)
    half = vdd / 2
    out = {}
    for st, seq in seqs.items():
        raw = read_raw(run_dir / f"{tag}_{st}.raw")
        t = raw["time"]
        i = raw["i(vmeas)"]
        # window boundaries between cycles, midway between one cycle's pulses and the next (pulses of cycle k
        # span t_ref + min(0, e) to t_ref + max(0, e) + PULSE_END); the last ends before the next reference edge
        starts = [t0 + k * T_REF + min(0.0, e) for k, e in enumerate(seq)]
        ends = [t0 + k * T_REF + max(0.0, e) + PULSE_END for k, e in enumerate(seq)]
        bounds = [starts[0] - 0.5e-9] + [(ends[k] + starts[k + 1]) / 2 for k in range(len(seq) - 1)] + \
                 [min(ends[-1] + 0.3e-9, t0 + len(seq) * T_REF - 0.05e-9, t[-1])]
        cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
        cu = np.concatenate(([0.0], np.cumsum(np.diff(t) * (raw["v(up)"][1:] + raw["v(up)"][:-1]) / 2))) / vdd
        cd = np.concatenate(([0.0], np.cumsum(np.diff(t) * (raw["v(dn)"][1:] + raw["v(dn)"][:-1]) / 2))) / vdd
        at = lambda c, x: float(np.interp(x, t, c))  # noqa: E731
        q = [at(cum, b) - at(cum, a) for a, b in zip(bounds[:-1], bounds[1:])]
        tu = [at(cu, b) - at(cu, a) for a, b in zip(bounds[:-1], bounds[1:])]
        td = [at(cd, b) - at(cd, a) for a, b in zip(bounds[:-1], bounds[1:])]
        # a cycle counts when it starts with both flops idle and each fired once in it, within CLK_Q_MAX of its
        # input's edge: beyond the detector's re-arm (the divider leading by
        # more than T - tau1 - tau2 - clock to Q - reset, about 3 ns in (1,1) and (0,1) at ss_hot) the divider's
        # edge meets its flop still in reset and is lost or late, which is a slip, not a point of the curve
        ur = crossings(t, raw["v(up)"], half)
        dr = crossings(t, raw["v(dn)"], half)
        pts, dropped = {}, []
        for k in range(lead, len(seq)):
            a, b = bounds[k], bounds[k + 1]
            tr_k = t0 + k * T_REF
            fired = (np.sum((ur > tr_k) & (ur <= tr_k + CLK_Q_MAX)) == 1
                     and np.sum((dr > tr_k + seq[k]) & (dr <= tr_k + seq[k] + CLK_Q_MAX)) == 1)
            idle = max(np.interp(a, t, raw["v(up)"]), np.interp(a, t, raw["v(dn)"])) < half   # none carried over
            if not (fired and idle) or np.sum((ur > a) & (ur <= b)) != 1 or np.sum((dr > a) & (dr <= b)) != 1:
                dropped.append(seq[k])
                continue
            pts.setdefault(seq[k], []).append((q[k], tu[k], td[k]))
        out[st] = (raw, pts, dropped)
    return log, out


def kink_sequence(tau1):
    """The (0,1) zoom's phase errors: e = T/2 - tau1 (where the reference's falling edge meets the reference
    flop's reset) -+ KINK_HALF in KINK_STEP steps, on the KINK_STEP grid, one lead-in cycle."""
    c = round((T_REF / 2 - tau1) / KINK_STEP) * KINK_STEP
    n = int(round(KINK_HALF / KINK_STEP))
    seq = [c + k * KINK_STEP for k in range(-n, n + 1)]
    return [round(v / 1e-12) * 1e-12 + 0.0 for v in seq[:1] * LEAD_CYCLES + seq]


def measure_pump(run_dir, header, netlist, vdd, bias, t_low=None):
    """The detector's and pump's charge per reference period against e in each skew state (model_pump.sp), the
    divider's stimulus shaped as fdiv: low for t_low (one ck period at the corner; default 0.69 ns, ck at
    1.45 GHz) before each rising edge; then (0,1) again around e = T/2 - tau1 in KINK_STEP steps (a second
    deck, once tau1 is known): the reference's falling edge meeting the reference flop's reset there gives a
    bump 100 to 140 ps wide (+3.8 fC at tt, +5.7 fC at ss_hot) that the E_FINE grid samples by chance."""
    t0 = 4e-9
    t_low = 0.69e-9 if t_low is None else t_low
    seqs = {st: e_sequence(st) for st in SKEW_STATES}
    log, cyc = pump_cycles(run_dir, header, netlist, vdd, seqs, t_low, "pump")
    leak = echoed(log, "leak_hold_a")
    curve, ont, t_mclk, t_rck, slope_ref, lost = {}, {}, {}, {}, [], {}
    half = vdd / 2

    def average(st, pts):
        es = sorted(pts)
        curve[st] = [[e, float(np.mean([p[0] for p in pts[e]]))] for e in es]
        ont[st] = {e: (float(np.mean([p[1] for p in pts[e]])), float(np.mean([p[2] for p in pts[e]]))) for e in es}

    for st in SKEW_STATES:
        raw, pts, dropped = cyc[st]
        t = raw["time"]
        lost[st] = dropped
        average(st, pts)
        # mclk: reference falling edge to mclk rising; rck: divider rising edge to rck rising (neither depends
        # on e: each after its own input edge)
        rf = crossings(t, raw["v(ref)"], half, rising=False)
        mc = crossings(t, raw["v(mclk)"], half)
        dv = crossings(t, raw["v(div)"], half)
        rk = crossings(t, raw["v(rck)"], half)
        lim = t[-1] - 1e-9
        d_m = [mc[mc > x][0] - x for x in rf if x > t0 + T_REF and x < lim and (mc > x).any()]
        d_r = [rk[rk > x][0] - x for x in dv if x > t0 + T_REF and x < lim and (rk > x).any()]
        if not d_m or not d_r:
            raise BenchError(f"pump run {st}: no mclk or rck edge after the reference's and divider's edges")
        t_mclk[st], t_rck[st] = float(np.median(d_m)), float(np.median(d_r))
        # the reference path's edge slope at the flop's first clock inverter (clkneg falls as ref rises): over
        # vdd/2 -+ 0.1 vdd, between the interpolated crossings (the slope between two adjacent time points moved
        # 16 % with the deck's reltol at ss_hot)
        ck = -raw["v(xpfd.r_clkneg)"]
        lo_x, hi_x = crossings(t, ck, -half - 0.1 * vdd), crossings(t, ck, -half + 0.1 * vdd)
        for x in crossings(t, ck, -half)[1:4]:
            a, b = lo_x[lo_x <= x], hi_x[hi_x >= x]
            if a.size and b.size and b[0] - a[-1] < 0.2e-9:
                slope_ref.append(0.2 * vdd / (b[0] - a[-1]))
    if not slope_ref:
        raise BenchError("pump runs: no reference edge through the clock inverter's vdd/2 -+ 0.1 vdd")
    # tau1: up's width at e = 0 in (0,0); tau2: up's width at e = 0 in (1,1) less tau1 (benches/pfd.sp's figures)
    if 0.0 not in ont["00"] or 0.0 not in ont["11"]:
        raise BenchError("pump runs: no cycle at e = 0 in (0,0) or (1,1)")
    tau1 = ont["00"][0.0][0]
    tau2 = ont["11"][0.0][0] - tau1
    # (0,1) around T/2 - tau1 in KINK_STEP steps, merged into its curve (points of both decks at one e averaged)
    if "01" in seqs:
        _, zoom = pump_cycles(run_dir, header, netlist, vdd, {"01": kink_sequence(tau1)}, t_low, "pump_kink")
        pts = dict(cyc["01"][1])
        for e, v in zoom["01"][1].items():
            pts[e] = pts.get(e, []) + v
        lost["01"] = sorted(lost["01"] + zoom["01"][2])
        average("01", pts)
    # each state's lock point (Q = 0 by linear interpolation) and the sources' on-times there
    lock = {}
    for st in SKEW_STATES:
        e = np.array([p[0] for p in curve[st]])
        qv = np.array([p[1] for p in curve[st]])
        s = np.nonzero(np.diff(np.sign(qv)) != 0)[0]
        if s.size == 0:
            raise BenchError(f"pump run {st}: the charge never changes sign over the sweep")
        j = s[np.argmin(np.abs(e[s] - LOCK_EST[st]))]
        el = float(e[j] - qv[j] * (e[j + 1] - e[j]) / (qv[j + 1] - qv[j]))
        w = (el - e[j]) / (e[j + 1] - e[j])
        up = (1 - w) * ont[st][e[j]][0] + w * ont[st][e[j + 1]][0]
        dn = (1 - w) * ont[st][e[j]][1] + w * ont[st][e[j + 1]][1]
        lock[st] = dict(e=el, t_up=up, t_dn=dn)
    return dict(curve=curve, leak=leak, tau1=tau1, tau2=tau2, t_mclk=t_mclk, t_rck=t_rck, lock=lock,
                slope_ref=float(np.median(slope_ref)), lost=lost)


def measure_pump_free(run_dir, header, netlist, vdd, pump, t_low):
    """The detector's and pump's gain with the replica free against the held curve's, in each skewed state: the
    divider at the state's lock point for FREE_LEAD held and FREE_PRE free cycles, then FREE_STEP later for
    FREE_POST; the charge's change (post-step cycles FREE_SKIP + 1 on, less the last four pre-step cycles) over
    the held curve's change between the same two errors. Returns {state: ratio}."""
    seqs = {}
    for st in ("01", "10"):
        e0 = round(pump["lock"][st]["e"] / 1e-12) * 1e-12
        seqs[st] = [e0] * (FREE_LEAD + FREE_PRE) + [round((e0 + FREE_STEP) / 1e-12) * 1e-12] * FREE_POST
    _, cyc = pump_cycles(run_dir, header, netlist, vdd, seqs, t_low, "pump_free", lead=FREE_LEAD, free=True)
    out = {}
    for st, seq in seqs.items():
        _, pts, dropped = cyc[st]
        e0, e1 = seq[0], seq[-1]
        if dropped or len(pts.get(e0, [])) != FREE_PRE or len(pts.get(e1, [])) != FREE_POST:
            raise BenchError(f"free pump run {st}: cycles left out at {', '.join(f'{x * 1e9:+.3f}' for x in dropped)} ns")
        dq = np.mean([p[0] for p in pts[e1][FREE_SKIP:]]) - np.mean([p[0] for p in pts[e0][8:]])
        c = np.asarray(pump["curve"][st])
        dq_held = float(np.interp(e1, c[:, 0], c[:, 1]) - np.interp(e0, c[:, 0], c[:, 1]))
        out[st] = float(dq / dq_held)
    return out


def measure_compliance(run_dir, header, netlist, vdd, vmid):
    """Each side's current into vcp against vcp, that side held on and the replica free, at COMPLIANCE_CODES
    (model_compliance.sp): {"codes", "vcp", "up", "dn"} for Pump.compliance, currents positive."""
    runs = []
    for code in COMPLIANCE_CODES:
        runs += [f"alter vicp{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(7)]
        for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            runs += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                     f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}",
                     f"dc vvcp 0 {vdd:.4f} {COMPLIANCE_STEP}",
                     f"wrdata compliance_{side}_{code}.txt i(vmeas)", "destroy all"]
    run_deck(run_dir, "compliance", fill("model_compliance.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                                         VMID=vmid, BITS=bits_lines("icp", 0, 7, vdd), RUNS="\n".join(runs)))
    out = {"codes": list(COMPLIANCE_CODES), "vcp": None, "up": [], "dn": []}
    for code in COMPLIANCE_CODES:
        for side, sign in (("up", 1.0), ("dn", -1.0)):
            d = np.loadtxt(run_dir / f"compliance_{side}_{code}.txt")
            if d.ndim != 2 or d.shape[0] < int(vdd / COMPLIANCE_STEP):
                raise BenchError(f"compliance sweep {side} at code {code}: {d.shape} points")
            out["vcp"] = [float(x) for x in d[:, 0]]
            out[side].append([float(sign * x) for x in d[:, 1]])
    return out


def measure_preset(run_dir, header, netlist, vdd):
    """The preset's source resistance into C1's node, each preset (Ohm); its mean goes to Filter.r_preset."""
    log = run_deck(run_dir, "preset", fill("model_preset.sp", HEADER=header, NETLIST=netlist, VDD=vdd))
    return {c: (echoed(log, f"c1_{c}_1") - echoed(log, f"c1_{c}_0")) / 1e-6 for c in ("01", "10", "11")}


# ---------------------------------------------------------------------------------------------- filter -------

def cap_nominal(subckt, inst):
    """A cap_cmim's drawn capacitance, the fit's starting point: from the block's schematic, which LVS holds the
    drawn block to (the extracted netlist's devices are renumbered)."""
    try:
        return schematic.cap_cmim(subckt, inst)
    except ValueError as err:
        raise BenchError(str(err)) from None


def rppd_squares(subckt, inst):
    try:
        return schematic.rppd_squares(subckt, inst)
    except ValueError as err:
        raise BenchError(str(err)) from None


def network(p, s):
    """Z at vcp and H = vctrl / vcp of the filter with the replica branch: p = (r1, c1, c2, r3, c3v, rr, cr),
    c3v = C3 + the varactors; the replica as RF in series with its capacitance to the AC ground."""
    r1, c1, c2, r3, c3v, rr, cr = p
    y3 = 1 / (r3 + 1 / (s * c3v))
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + y3 + 1 / (rr + 1 / (s * cr))
    return 1 / y, (1 / (s * c3v)) / (r3 + 1 / (s * c3v))


def measure_filter(run_dir, header, netlist, vdd, c_var):
    text = fill("model_filter.sp", HEADER=header, NETLIST=netlist, CODE=PUMP_CODE, CVAR=f"{c_var:.5e}",
                BITS=bits_lines("icp", PUMP_CODE, 7, vdd))
    run_deck(run_dir, "filter", text)
    d = np.loadtxt(run_dir / "filter_ac.txt")
    f = d[:, 0]
    z = d[:, 1] + 1j * d[:, 2]
    vc = d[:, 4] + 1j * d[:, 5]
    h = vc / z
    s = 2j * np.pi * f
    p0 = np.array([13.5e3, cap_nominal("lpf", "xc1"), cap_nominal("lpf", "xc2"), 3.0e3,
                   cap_nominal("lpf", "xc3") + c_var])

    # RF CF is about R1 C1 (1 us), so a free fit cannot tell the two branches apart: the replica's branch is
    # held at its drawn ratios to R1 and C1 (the same rppd and cmim)
    k_r = rppd_squares("cp", "xrf") / rppd_squares("lpf", "xr1")
    k_c = cap_nominal("cp", "xcf") / cap_nominal("lpf", "xc1")

    def full(lp):
        r1, c1, c2, r3, c3v = np.exp(lp)
        return r1, c1, c2, r3, c3v, k_r * r1, k_c * c1

    def resid(lp):
        zz, hh = network(full(lp), s)
        return np.concatenate([np.log(zz / z).real, np.log(zz / z).imag, np.log(hh / h).real, np.log(hh / h).imag])

    fit = least_squares(resid, np.log(p0), method="lm", x_scale=1.0, max_nfev=2000)
    p = full(fit.x)
    zz, hh = network(p, s)
    err = float(np.max(np.abs(zz / z - 1)))
    if not fit.success or err > 0.05:
        raise BenchError(f"filter fit: the network's impedance is fitted to within {err * 100:.1f} % only")
    r1, c1, c2, r3, c3v, rr, cr = (float(x) for x in p)
    return dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3v - c_var, c_var=c_var, replica=dict(r=rr, c_a=cr, c_b=0.0),
                fit_err=err)


def measure_pump_noise(run_dir, header, netlist, vdd, bias):
    """The two sources' difference current with both pumping into vcp held at vmid, the replica amplifier closed
    (A^2/Hz, model_cpnoise.sp)."""
    text = fill("model_cpnoise.sp", HEADER=header, NETLIST=netlist, CODE=PUMP_CODE, VMID=f"{bias['vmid']:.5f}",
                BITS=bits_lines("icp", PUMP_CODE, 7, vdd))
    log = run_deck(run_dir, "cpnoise", text)
    echoed(log, "diff_current_a")
    f, s_v = read_noise(run_dir / "cpnoise.txt")
    return dict(f=f, s_i=s_v)


def pump_noise_in_lock(f, s_i, t_on):
    """The pump's output current noise averaged over a reference period in lock (A^2/Hz): the sources reach vcp
    for t_on = d T. Noise that changes little over t_on (its low-frequency excess over the white level S_w, read at
    the table's top) gives a charge i t_on a period, an average current i d: S d^2. White noise, independent
    within the pulse, averages to S_w d."""
    d = t_on / T_REF
    s_w = float(np.exp(np.interp(np.log(PUMP_WHITE_F), np.log(f), np.log(s_i))))
    out = []
    for x in LOG_F:
        s = float(np.exp(np.interp(np.log(x), np.log(f), np.log(s_i))))
        out.append([float(x), min(s, s_w) * d + max(s - s_w, 0.0) * d ** 2])
    return out


# ------------------------------------------------------------------------------------------ oscillator -------

def window(vdd):
    """The pump's compliance window (doc/interfaces.md, Presets and the pump window)."""
    return 0.30, vdd - 0.29


def osc_body(band, vctrl_src, extra=""):
    """The chain as chain_fit builds it (bias, vco + coil, divide-by-two and its loads, cml2cmos with the
    divider's clock pin) with vctrl as given."""
    return (chain_fit._bits(band) + "\n" + chain_fit.CHAIN.format() + vctrl_src + "\n"
            + "cck ck 0 10f       ; the divider's clock pin (tspc23 first stage) and its wire\n" + extra)


def measure_curves(run_dir, header, netlist, vdd):
    """The oscillator's points (band, vctrl, f) with the step's error taken out, the run's c and the largest
    error taken out (ppm)."""
    lo, hi = window(vdd)
    levels = list(np.linspace(lo, hi, N_LEVELS))
    pts = [(b, float(v)) for b in BANDS for v in levels]
    f, e, _ = trap_error.read_curves(run_dir, header, netlist, pts, "osc", OSC_SETTLE, CURVE_READ)
    i_fit = pts.index((FIT_BAND, float(levels[-1])))
    f_fine, e_fine, _ = trap_error.read_curves(run_dir, header, netlist, [pts[i_fit]], "trap_fit", OSC_SETTLE,
                                               CURVE_READ, ppc=FIT_PPC)
    c, _ = trap_error.fit_c(f[i_fit], e[i_fit], f_fine[0], e_fine[0])
    points = [[b, v, trap_error.correct(x, y, c)] for (b, v), x, y in zip(pts, f, e)]
    return points, c, max((trap_error.error_ppm(y, c) for y in e), key=abs)


def measure_cvar(run_dir, header, netlist, vdd, band, c_trap):
    """The varactors' capacitance at vctrl under oscillation at C_LEVELS points of the window (chain_fit's ramp:
    up by V_RAMP over T_RAMP, back over T_RAMP, after T0 of start-up; the down half cancels the drift of the
    varactors' gate bias), and the divide-by-two's and cml2cmos's delays from the first point's run. ck's
    frequency is corrected for the step with the run's c; the capacitance is a charge over whole cycles and
    carries no such error."""
    lo, hi = window(vdd)
    levels = [float(v) for v in np.linspace(lo, hi, C_LEVELS)]
    t0, tr, dv = OSC_SETTLE + OSC_READ, chain_fit.T_RAMP, chain_fit.V_RAMP
    tmax = chain_fit._tmax(band)
    ctl = []
    for k, v in enumerate(levels):
        ctl += [f"alter @vvc[pwl] = [ 0 {v:.5f} {t0:.4e} {v:.5f} {t0 + tr:.4e} {v + dv:.5f} "
                f"{t0 + 2 * tr:.4e} {v:.5f} ]",
                f"tran {tmax:.4e} {t0 + 2 * tr:.4e} 0 {tmax:.4e}",
                f"write cvar_{k}.raw v(tank_p) v(tank_n) v(q_p) v(q_n) v(ck) v(xc2c.b_n) i(vvc)", "destroy all"]
    body = osc_body(band, f"vvc vctrl 0 pwl(0 {levels[0]:.5f} 1 {levels[0]:.5f})")
    deck = chain_fit._deck(header, netlist, body, "\n".join(ctl), f"* model_cvar: varactors at vctrl, band {band}")
    run_deck(run_dir, "cvar", deck.replace(".include " + str(ROOT / "cells/mmd.sp") + "\n", ""))
    c_var = []
    for k, v in enumerate(levels):
        raw = read_raw(run_dir / f"cvar_{k}.raw")
        t = raw["time"]
        vd = raw["v(tank_p)"] - raw["v(tank_n)"]
        i = -raw["i(vvc)"]
        e_all = crossings(t, vd, 0.0)

        def avg(a, b):
            ee = e_all[(e_all >= a) & (e_all <= b)]
            m = (t >= ee[0]) & (t <= ee[-1])
            return np.trapezoid(i[m], t[m]) / (ee[-1] - ee[0])

        c_var.append([v, float((avg(t0 + 0.3 * tr, t0 + tr) - avg(t0 + 1.3 * tr, t0 + 2 * tr)) / (2 * dv / tr))])
        if k == 0:
            # delays over the read window: the tank's zero crossing (either sense) nearest before each Q edge
            # (q_p - q_n rising), and the Q crossing (either sense) nearest before each ck rising edge
            a, b = OSC_SETTLE, t0
            tank = np.sort(np.concatenate([crossings(t, vd, 0.0), crossings(t, vd, 0.0, False)]))
            vq = raw["v(q_p)"] - raw["v(q_n)"]
            q_r = crossings(t, vq, 0.0)
            q_all = np.sort(np.concatenate([q_r, crossings(t, vq, 0.0, False)]))
            ck = crossings(t, raw["v(ck)"], vdd / 2)
            d2 = [x - tank[tank < x][-1] for x in q_r if a < x < b]
            dc = [x - q_all[q_all < x][-1] for x in ck if a < x < b]
            if len(d2) < 5 or len(dc) < 5:
                raise BenchError(f"cvar run: {len(d2)} Q edges and {len(dc)} ck edges in the read window")
            t_div2, t_c2c = float(np.median(d2)), float(np.median(dc))
            # the slope of cml2cmos's first inverter output b_n (falling as ck rises) through its self-bias level
            # (its average), for the divider's edge jitter
            bn = raw["v(xc2c.b_n)"]
            w = (t > a) & (t < b)
            lvl = float(np.trapezoid(bn[w], t[w]) / (t[w][-1] - t[w][0]))
            sl = []
            for x in crossings(t, bn, lvl, rising=False):
                if a < x < b:
                    j = np.searchsorted(t, x)
                    sl.append(-(bn[j] - bn[j - 1]) / (t[j] - t[j - 1]))
            slope_ck = float(np.median(sl))
            qcm = (raw["v(q_p)"] + raw["v(q_n)"]) / 2            # cml2cmos's input common mode
            vcm = float(np.trapezoid(qcm[w], t[w]) / (t[w][-1] - t[w][0]))
            ck_read = ck[(ck > a) & (ck < b)]
            f_ck = (ck_read.size - 1) / np.ptp(ck_read)
            f_ck = trap_error.correct(f_ck, trap_error.step_term(t, ck_read[0], ck_read[-1], 2 * f_ck), c_trap)
    return dict(c_var=c_var, t_div2=t_div2, t_cml2cmos=t_c2c, slope_ck=slope_ck, f_ck=float(f_ck), vcm=vcm)


# -------------------------------------------------------------------------------------------- dividers -------

def mmd_deck(header, netlist, vdd, f_ck, words, t_changes, t_stop, raw):
    """The divider deck with P = 10 until t_changes[0], then words[k] from t_changes[k]."""
    src = {}
    for bit in range(4):
        pts = [(0.0, vdd * ((10 >> bit) & 1))]
        for tc, w in zip(t_changes, words):
            pts += [(tc, pts[-1][1]), (tc + 20e-12, vdd * ((w >> bit) & 1))]
        src[f"P{bit}"] = pwl_text(pts)
    return fill("model_mmd.sp", HEADER=header, NETLIST=netlist, MMD=ROOT / "cells/mmd.sp", FCK=f"{f_ck:.6e}",
                TSTOP=f"{t_stop:.4e}", RAW=raw, **src)


def measure_mmd(run_dir, header, netlist, vdd, f_ck):
    """ck rising to fdiv rising for the fdiv edge that ends a period of each ratio (7..14); the counts of ck
    edges between fdiv edges checked against the words (a period holds the P that stands just before it starts)."""
    t_ck = 1.0 / f_ck
    run_deck(run_dir, "mmd_pre", mmd_deck(header, netlist, vdd, f_ck, [], [], 18e-9, "mmd_pre.raw"))
    pre = read_raw(run_dir / "mmd_pre.raw")
    e = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    e = e[e > 8e-9]
    if e.size < 1:
        raise BenchError("divider: no fdiv edge after 8 ns at P = 10")
    anchor = float(e[0])
    # P before edge j sets the period from edge j to j + 1: the word set after edge j stands before edge j + 1
    edges, t_changes, p_before = [anchor], [], [10]
    for w in MMD_WORDS:
        t_changes.append(edges[-1] + 0.3e-9)
        edges.append(edges[-1] + p_before[-1] * t_ck)
        p_before.append(w)
    edges.append(edges[-1] + p_before[-1] * t_ck)
    t_stop = edges[-1] + 1.5e-9
    run_deck(run_dir, "mmd", mmd_deck(header, netlist, vdd, f_ck, MMD_WORDS, t_changes, t_stop, "mmd.raw"))
    raw = read_raw(run_dir / "mmd.raw")
    t = raw["time"]
    fd = crossings(t, raw["v(fdiv)"], vdd / 2)
    ck = crossings(t, raw["v(ck)"], vdd / 2)
    fd = fd[fd > anchor - 0.5e-9]
    if fd.size < len(MMD_WORDS) + 2:
        raise BenchError(f"divider: {fd.size} fdiv edges for {len(MMD_WORDS) + 2} expected")
    delays, wrong = {}, 0
    for j in range(len(MMD_WORDS) + 1):
        a, b = fd[j], fd[j + 1]
        n = int(np.sum((ck > a - 0.05e-9) & (ck <= b - 0.05e-9)))
        r = p_before[j]
        wrong += int(n != r)
        delays.setdefault(str(r), []).append(float(b - ck[ck < b][-1]))
    if wrong:
        raise BenchError(f"divider: {wrong} periods whose ck count differs from the word")
    missing = [r for r in range(7, 15) if str(r) not in delays]
    if missing:
        raise BenchError(f"divider: no period of ratio {missing}")
    return {str(r): float(np.median(delays[str(r)])) for r in range(7, 15)}


# --------------------------------------------------------------------------------------------- noise ---------

LOG_F = np.logspace(3, 8, 51)            # the tables' frequencies: 1 kHz to 100 MHz, 10 a decade
ISF_START = 8e-9                         # the kicks start once the oscillator has started (about 6 ns)


def measure_isf(run_dir, header, netlist, vdd, band, vctrl, f0):
    """Phase shift per kicked charge at ISF_KICKS phases of the cycle: one transient, a kick every ISF_GAP + 1 /
    ISF_KICKS cycles (a 10 ps current pulse across the tank, into tank_p). Each kick's shift is the jump between
    two lines of common slope fitted to the tank's rising zero crossings before and after it (one cycle left out
    on each side for the kick's own cycle and the amplitude's recovery). Returns (phases in rad, shift per charge
    in rad/C, the cycle's tank voltages for the noise points)."""
    t0 = 1.0 / f0
    gap = (ISF_GAP + 1.0 / ISF_KICKS) * t0
    kicks = [ISF_START + k * gap for k in range(ISF_KICKS)]
    amp = ISF_Q / 10e-12
    pts = [(0.0, 0.0)]
    for tk in kicks:
        pts += [(tk - 7.5e-12, 0.0), (tk - 2.5e-12, amp), (tk + 2.5e-12, amp), (tk + 7.5e-12, 0.0)]
    t_stop = kicks[-1] + gap
    tmax = 1.0 / (ISF_PPC * f0)
    body = osc_body(band, chain_fit.FILTER.format(vctrl=f"{vctrl:.5f}"),
                    f"iisf tank_n tank_p pwl({pwl_text(pts)})\n")
    ctl = [f"tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}", "write isf.raw v(tank_p) v(tank_n)"]
    deck = chain_fit._deck(header, netlist, body, "\n".join(ctl),
                           f"* model_isf: {ISF_KICKS} charge kicks of {ISF_Q:.1e} C across the tank, band {band}")
    run_deck(run_dir, "isf", deck)
    raw = read_raw(run_dir / "isf.raw")
    t = raw["time"]
    vp, vn = raw["v(tank_p)"], raw["v(tank_n)"]
    c = crossings(t, vp - vn, 0.0)
    theta, h = [], []
    for k, tk in enumerate(kicks):
        a = kicks[k - 1] + 1.5 * t0 if k else ISF_START - (ISF_GAP - 1) * t0
        before = c[(c > a) & (c < tk - 0.2 * t0)]
        after = c[(c > tk + 1.2 * t0) & (c < tk + gap - 0.2 * t0)]
        if before.size < 3 or after.size < 3:
            raise BenchError(f"ISF run: {before.size} and {after.size} crossings around kick {k}")
        # common slope (the local period), two intercepts: least squares in the crossing index
        jb = np.round((before - before[0]) * f0)
        ja = np.round((after - before[0]) * f0)
        a_mat = np.zeros((jb.size + ja.size, 3))
        a_mat[:, 0] = np.concatenate([jb, ja])
        a_mat[:jb.size, 1] = 1
        a_mat[jb.size:, 2] = 1
        sol = np.linalg.lstsq(a_mat, np.concatenate([before, after]), rcond=None)[0]
        period, dt = sol[0], sol[2] - sol[1]
        last = c[c < tk][-1]
        theta.append(2 * np.pi * ((tk - last) / period % 1.0))
        h.append(-2 * np.pi * dt / period / ISF_Q)      # a later crossing is a phase lag
    # the cycle's tank voltages: OSC_BIAS_POINTS points after a rising crossing before the first kick
    ref = c[(c > ISF_START - 3 * t0) & (c < ISF_START - t0)]
    if ref.size < 1:
        raise BenchError("ISF run: no tank crossing before the first kick")
    ph = 2 * np.pi * np.arange(OSC_BIAS_POINTS) / OSC_BIAS_POINTS
    tb = ref[0] + ph / (2 * np.pi) * t0
    bias_pts = [(float(x), float(np.interp(tt, t, vp)), float(np.interp(tt, t, vn))) for x, tt in zip(ph, tb)]
    return np.array(theta), np.array(h), bias_pts


def measure_osc_noise(run_dir, header, netlist, vdd, band, vctrl, bias_pts):
    """The tank's differential noise current (A^2/Hz) at each of the cycle's points."""
    runs = []
    for k, (_, vp, vn) in enumerate(bias_pts):
        runs += [f"alter vtp dc={vp:.5f}", f"alter vtn dc={vn:.5f}",
                 f"noise v(nout) vtp dec 10 {NOISE_F[0]:.3e} {NOISE_F[1]:.3e}", "setplot noise1",
                 f"wrdata oscnoise_{k}.txt onoise_spectrum", "destroy all"]
    bb = "\n".join(f"vb{k} band{k} 0 {vdd * ((band >> k) & 1)}" for k in range(4, -1, -1))
    run_deck(run_dir, "oscnoise", fill("model_oscnoise.sp", HEADER=header, NETLIST=netlist, COIL=ROOT / "rf/coil.sp",
                                       BAND=band, VCTRL=f"{vctrl:.5f}", BANDBITS=bb, RUNS="\n".join(runs)))
    out = []
    for k in range(len(bias_pts)):
        f, sv = read_noise(run_dir / f"oscnoise_{k}.txt")
        out.append(sv)
    return f, np.array(out)


def isf_series(theta, h, n=ISF_HARMONICS):
    """h(theta) as a Fourier series to the n-th harmonic, fitted to the kicks by least squares (the kicks' phases
    follow the oscillator's own period, so they need not cover the cycle evenly): coefficients [a0, a1, b1, ...]."""
    cols = [np.ones_like(theta)]
    for k in range(1, n + 1):
        cols += [np.cos(k * theta), np.sin(k * theta)]
    return np.linalg.lstsq(np.array(cols).T, h, rcond=None)[0]


def isf_eval(coef, grid):
    out = np.full_like(grid, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * k - 1] * np.cos(k * grid) + coef[2 * k] * np.sin(k * grid)
    return out


def phase_noise(theta, h, bias_pts, f, s, f0):
    """L(f) in dBc/Hz from the ISF and the cycle's noise (Hajimiri and Lee's cyclostationary form, written in the
    measured phase shift per charge h(theta), rad/C):
        S_phi(f) = [ <h^2 S_w> + c0^2 <S_fl(f)> ] / (2 pi f)^2,   L(f) = S_phi / 2,
    S_w(theta) the white level (the noise at f0, which folds from every harmonic of the cycle), S_fl = S - S_w
    the low-frequency excess (flicker), which reaches the phase through the ISF's average c0 alone (the devices
    that take turns across the cycle inject with alternating sign); <> the average over the cycle (the noise
    points interpolated, periodic; the ISF from its Fourier series)."""
    grid = np.linspace(0, 2 * np.pi, 96, endpoint=False)
    coef = isf_series(theta, h)
    hg = isf_eval(coef, grid)
    ph = np.array([p[0] for p in bias_pts])
    s_w = np.array([np.exp(np.interp(np.log(f0), np.log(f), np.log(row))) for row in s])
    sw_g = np.interp(grid, ph, s_w, period=2 * np.pi)
    white = np.mean(hg ** 2 * sw_g)
    out = []
    for fx in LOG_F:
        s_f = np.array([np.exp(np.interp(np.log(fx), np.log(f), np.log(row))) for row in s])
        fl = np.mean(np.interp(grid, ph, np.maximum(s_f - s_w, 0.0), period=2 * np.pi))
        s_phi = (white + coef[0] ** 2 * fl) / (2 * np.pi * fx) ** 2
        out.append([float(fx), float(10 * np.log10(s_phi / 2))])
    resid = float(np.sqrt(np.mean((isf_eval(coef, theta) - h) ** 2)) / np.sqrt(np.mean(hg ** 2)))
    return out, float(np.sqrt(np.mean(hg ** 2))), float(coef[0] / np.max(np.abs(hg))), resid


def edge_jitter(f, s_v, slope, f_s, vdd):
    """Edge jitter PSD (s^2/Hz) of edges sampled at f_s from a node's voltage noise at its switching point
    (.noise at the DC point where the node sits at vdd / 2, over the edge's slope there):
        S_t(f) = S_v(f) / slope^2 + (2 / f_s) integral of S_v from f_s / 2 to f_edge / slope^2,
    the part above f_s / 2 folded flat; f_edge = 0.35 / t_r (t_r = 0.8 vdd / slope, 10 to 90 %) limits it to
    the edge's own bandwidth: the DC point's small-signal gain acts on the noise only for about one transition."""
    f_edge = 0.35 * slope / (0.8 * vdd)
    m = (f >= f_s / 2) & (f <= f_edge)
    fold = (np.trapezoid(s_v[m], f[m]) if m.sum() > 1 else 0.0) / slope ** 2 * 2 / f_s
    return [[float(x), float(np.exp(np.interp(np.log(x), np.log(f), np.log(s_v))) / slope ** 2 + fold)] for x in LOG_F]


def measure_jitter(run_dir, header, netlist, vdd, slope_ref, slope_ck, vcm):
    log = run_deck(run_dir, "jitter", fill("model_jitter.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                                           VHALF=vdd / 2, VCM=f"{vcm:.4f}"))
    echoed(log, "ref_switch_v")
    f, s_ref = read_noise(run_dir / "jit_ref.txt")
    f2, s_ck = read_noise(run_dir / "jit_ck.txt")
    return dict(ref=edge_jitter(f, s_ref, slope_ref, F_REF, vdd), div=edge_jitter(f2, s_ck, slope_ck, F_REF, vdd),
                ck_at_balance=echoed(log, "ck_at_balance"))


# ------------------------------------------------------------------------------ gate bias and vctrl noise ---

GATE_LEVELS = 2                          # vctrl levels of the gate gains: the lock points' range's ends (a third
                                         # level in the middle cost 0.5 minutes and moved the gains there by
                                         # about 10 % from the line between the ends, ss_hot)
GATE_DV = 0.02                           # V: each group's gate step, small against its C-V step (0.35 V)


def measure_gate_gain(run_dir, header, netlist, vdd, band, levels):
    """Each varactor group's gain (Hz/V of its mean gate voltage) at each vctrl of `levels`: the chain run three
    times a level, as it stands and with a DC current into vga or into vgb. A current into vga moves both groups
    alike; one into vgb moves group B by (Rga + Rgb) / Rga times group A, so the two steps solve for both gains.
    Frequencies and gate voltages are read over the same window of each run, so the time step's error cancels
    in the differences. Returns [[vctrl, K_A, K_B], ...]."""
    i_a, i_b = GATE_DV / 1.4e3, GATE_DV / 5.9e3
    steps = ((0.0, 0.0), (i_a, 0.0), (0.0, i_b))
    body = (".param ia=0 ib=0 vc=0.6\n"
            + osc_body(band, chain_fit.FILTER.format(vctrl="{vc}"), "iga 0 xosc.vga dc {ia}\nigb 0 xosc.vgb dc {ib}\n"))
    tmax = chain_fit._tmax(band)
    t_stop = OSC_SETTLE + OSC_READ
    ctl = []
    for k, v in enumerate(levels):
        for j, (ia, ib) in enumerate(steps):
            ctl += [f"alterparam vc={v:.5f}", f"alterparam ia={ia:.4e}", f"alterparam ib={ib:.4e}", "reset",
                    f"tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}",
                    f"write gate_{k}_{j}.raw v(tank_p) v(tank_n) v(xosc.vga1) v(xosc.vga2) v(xosc.vgb1) v(xosc.vgb2)",
                    "destroy all"]
    title = f"* model_gategain: varactor groups' gains, band {band}"
    deck = chain_fit._deck(header, netlist, body, "\n".join(ctl), title)
    run_deck(run_dir, "gategain", deck.replace(".include " + str(ROOT / "cells/mmd.sp") + "\n", ""))
    out = []
    for k, v in enumerate(levels):
        rows = []
        for j in range(len(steps)):
            raw = read_raw(run_dir / f"gate_{k}_{j}.raw")
            t = raw["time"]
            f, e = chain_fit._freq(t, raw["v(tank_p)"] - raw["v(tank_n)"], OSC_SETTLE, t_stop)
            m = (t >= e[0]) & (t <= e[-1])

            def mean(a, b):
                x = (raw[a] + raw[b]) / 2
                return np.trapezoid(x[m], t[m]) / (e[-1] - e[0])

            rows.append((f, mean("v(xosc.vga1)", "v(xosc.vga2)"), mean("v(xosc.vgb1)", "v(xosc.vgb2)")))
        k_a, k_b = solve_gate_gains(rows, f"gate gain at {v:.3f} V")
        out.append([float(v), k_a, k_b])
    return out


def solve_gate_gains(rows, what="gate gain"):
    """(K_A, K_B) from three readings (f, v_A, v_B): as it stands, then two steps that move the groups in
    different proportions."""
    r = np.asarray(rows, dtype=float)
    if r.shape != (3, 3) or not np.all(np.isfinite(r)):
        raise BenchError(f"{what}: readings {rows!r}")
    d = r[1:] - r[0]
    if np.min(np.abs(d[:, 1:]).max(axis=1)) < 0.2 * GATE_DV or abs(np.linalg.det(d[:, 1:])) < 0.05 * GATE_DV ** 2:
        raise BenchError(f"{what}: the steps moved the gates by {d[:, 1:].tolist()} V, too little or alike")
    k_a, k_b = np.linalg.solve(d[:, 1:], d[:, 0])
    return float(k_a), float(k_b)


def gate_figures(gate_gain, gate_psd, v_mid):
    """The printed figures: each group's gain at the window's middle (MHz/V) and its gate noise at 100 kHz."""
    g = np.array(gate_gain)
    out = {"kvga_mhz_per_v": float(np.interp(v_mid, g[:, 0], g[:, 1])) / 1e6,
           "kvgb_mhz_per_v": float(np.interp(v_mid, g[:, 0], g[:, 2])) / 1e6}
    for v, k_a, k_b in gate_gain:
        out[f"kvga_{v:.3f}v_mhz_per_v"] = k_a / 1e6
        out[f"kvgb_{v:.3f}v_mhz_per_v"] = k_b / 1e6
    for name in ("a", "b"):
        t = np.array(gate_psd[name])
        s_100k = np.exp(np.interp(np.log(1e5), np.log(t[:, 0]), np.log(t[:, 1])))
        out[f"vg{name}_noise_nv"] = float(np.sqrt(s_100k)) * 1e9
    return out


def measure_gate_noise(run_dir, header, netlist, vdd, band, vctrl):
    """The groups' mean gate voltages' noise (V^2/Hz) and their cross spectrum's real part, at the operating
    point: {"a": [[f, S]], "b": ..., "ab": ...} on LOG_F, and the gates' DC levels."""
    bb = "\n".join(f"vb{k} band{k} 0 {vdd * ((band >> k) & 1)}" for k in range(4, -1, -1))
    log = run_deck(run_dir, "gatenoise", fill("model_gatenoise.sp", HEADER=header, NETLIST=netlist,
                                              COIL=ROOT / "rf/coil.sp", BAND=band, VCTRL=f"{vctrl:.5f}",
                                              BANDBITS=bb, FLO=f"{LOG_F[0]:.3e}", FHI=f"{LOG_F[-1]:.3e}"))
    spectra = {}
    for name in "abd":
        f, s = read_noise(run_dir / f"gate_{name}.txt")
        spectra[name] = np.exp(np.interp(np.log(LOG_F), np.log(f), np.log(s)))
    cross = (spectra["a"] + spectra["b"] - spectra["d"]) / 2
    if np.any(np.abs(cross) > 1.001 * np.sqrt(spectra["a"] * spectra["b"])):
        raise BenchError("gate noise: the cross spectrum exceeds the groups' own (noise plots out of order?)")
    tab = {k: [[float(x), float(y)] for x, y in zip(LOG_F, v)]
           for k, v in (("a", spectra["a"]), ("b", spectra["b"]), ("ab", cross))}
    return tab, echoed(log, "vga_v"), echoed(log, "vgb_v")


# ------------------------------------------------------------------------------------------------ main -------

def corner_inputs(run_dir):
    from benches import loop
    corner, vdd, header_path, cells_path, _ = loop.corner_inputs(run_dir)
    header_path = Path(header_path).resolve()          # the decks run in the run folder
    try:
        temp = loop.corner_temp(header_path.read_text())
    except loop.BenchError as exc:
        raise BenchError(str(exc)) from exc
    return corner, vdd, temp, header_path, cells_path


def measure(run_dir, corner, vdd, temp, header, netlist, log=print):
    """Every block at the corner, one deck after another; returns (Blocks, figures, minutes a step)."""
    fig, mins = {}, {}

    def step(name, fn, *a):
        w0 = time.time()
        r = fn(*a)
        mins[name] = (time.time() - w0) / 60
        log(f"model bench: {name} in {mins[name]:.2f} min")
        return r

    bias = step("bias", measure_bias, run_dir, header, netlist, vdd)
    points, c_trap, osc_step_ppm = step("osc_curves", measure_curves, run_dir, header, netlist, vdd)
    # the varactors, the delays, the ISF and the oscillator's noise in the band of BANDS nearest the channel
    # table's middle at tt (16) and the window's middle
    band = BANDS[len(BANDS) // 2]
    lo, hi = window(vdd)
    v_mid = (lo + hi) / 2
    pts_b = sorted((v, f) for b, v, f in points if b == band)
    f_mid = float(np.interp(v_mid, [p[0] for p in pts_b], [p[1] for p in pts_b]))
    cv = step("cvar_delays", measure_cvar, run_dir, header, netlist, vdd, band, c_trap)
    t_mmd = step("mmd", measure_mmd, run_dir, header, netlist, vdd, cv["f_ck"])
    pump = step("pump", lambda *a: measure_pump(*a, t_low=1.0 / cv["f_ck"]), run_dir, header, netlist, vdd, bias)
    free = step("pump_free", measure_pump_free, run_dir, header, netlist, vdd, pump, 1.0 / cv["f_ck"])
    comp = step("compliance", measure_compliance, run_dir, header, netlist, vdd, bias["vmid"])
    c_lock = float(np.interp(v_mid, [c[0] for c in cv["c_var"]], [c[1] for c in cv["c_var"]]))
    filt = step("filter", measure_filter, run_dir, header, netlist, vdd, c_lock)
    cpn = step("pump_noise", measure_pump_noise, run_dir, header, netlist, vdd, bias)
    r_pre = step("preset", measure_preset, run_dir, header, netlist, vdd)
    theta, h, bias_pts = step("isf", measure_isf, run_dir, header, netlist, vdd, band, v_mid, f_mid)
    f_n, s_n = step("osc_noise", measure_osc_noise, run_dir, header, netlist, vdd, band, v_mid, bias_pts)
    l_osc, isf_rms, isf_c0, isf_resid = phase_noise(theta, h, bias_pts, f_n, s_n, f_mid)
    q = (hi - lo) / 4
    g_levels = [float(v) for v in np.linspace(lo + q, hi - q, GATE_LEVELS)]
    gate_gain = step("gate_gain", measure_gate_gain, run_dir, header, netlist, vdd, band, g_levels)
    gate_psd, v_ga, v_gb = step("gate_noise", measure_gate_noise, run_dir, header, netlist, vdd, band, v_mid)
    jit = step("jitter", measure_jitter, run_dir, header, netlist, vdd, pump["slope_ref"], cv["slope_ck"], cv["vcm"])
    # the pump's output noise in lock, by the on-time at each state's lock point (both sources on equally long)
    pump_noise = {st: pump_noise_in_lock(cpn["f"], cpn["s_i"],
                                         (pump["lock"][st]["t_up"] + pump["lock"][st]["t_dn"]) / 2)
                  for st in SKEW_STATES}
    blocks = Blocks(
        corner=corner,
        bias=Bias(i_unit=bias["i_unit"], vlo=bias["vlo"], vmid=bias["vmid"], vhi=bias["vhi"], vdd=vdd, temp=temp),
        osc=Oscillator(points=points, c_var=cv["c_var"], vctrl_min=lo, vctrl_max=hi),
        div=Dividers(t_div2=cv["t_div2"], t_cml2cmos=cv["t_cml2cmos"], t_mmd=t_mmd, latency_ck=1),  # fdiv retimed on ck (cells/mmd_ext.sp)
        pfd=Detector(tau1=pump["tau1"], tau2=pump["tau2"], t_mclk=pump["t_mclk"], t_rck=pump["t_rck"]),
        pump=Pump(code=PUMP_CODE, i_unit=bias["i_unit"], vcp=bias["vmid"], curve=pump["curve"], leak_hold=pump["leak"],
                  free_gain=free, compliance=comp),
        filt=Filter(r1=filt["r1"], c1=filt["c1"], c2=filt["c2"], r3=filt["r3"], c3=filt["c3"], c_var=filt["c_var"],
                    replica=filt["replica"], r_preset=float(np.mean(list(r_pre.values())))),
        noise=Noise(osc_phase=l_osc, pump_current=pump_noise, ref_jitter=jit["ref"], div_jitter=jit["div"],
                    isf_rms=isf_rms, gate_psd=gate_psd, gate_gain=gate_gain, gate_band=band),
        runs={
            "generator": f"benches/model.py, corner {corner}",
            "bias": "benches/lib/model_bias.sp: operating point",
            "osc.points": f"benches/lib/chain_fit.py curves(): bands {list(BANDS)}, {N_LEVELS} vctrl levels, "
                          f"{OSC_SETTLE * 1e9:.0f} + {CURVE_READ * 1e9:.0f} ns, vctrl through the filter's network; "
                          f"the step's error taken out (benches/lib/trap_error.py, c = {c_trap:.3f} from band "
                          f"{FIT_BAND} at {hi:.3f} V read again at {FIT_PPC} points a cycle)",
            "osc.c_var": f"cvar.sp (chain_fit's deck and ramp, band {band}): 20 mV over 30 ns up and back, "
                         "source on vctrl",
            "div.t_div2, div.t_cml2cmos": "cvar.sp first point: tank crossing (either sense) to Q rising; Q crossing "
                                          "to ck rising",
            "div.t_mmd": "benches/lib/model_mmd.sp: ideal ck at the oscillator's ck frequency, words "
                         + ",".join(map(str, MMD_WORDS)) + "; the fdiv edge that ends a period of each ratio",
            "pfd, pump": "benches/lib/model_pump.sp: one transient a state, vcp at vmid, replica held at its lock "
                         "point, the divider's stimulus shaped as fdiv (low one ck period, "
                         f"{1e9 / cv['f_ck']:.3f} ns, before each rising edge); e over (0,0) "
                         f"{-E_UNSKEWED['00'] * 1e9:+.2f}..{E_UNSKEWED['00'] * 1e9:+.2f} ns and (1,1) "
                         f"{-E_UNSKEWED['11'] * 1e9:+.2f}..{E_UNSKEWED['11'] * 1e9:+.2f} ns in {E_STEP * 1e9:.3f} ns "
                         f"steps; (0,1) {-E_INNER * 1e9:+.2f}..0 ns in {E_STEP * 1e9:.3f} ns steps, then "
                         f"{E_FINE_FROM * 1e9:+.2f}..{E_MAX * 1e9:+.2f} ns in {E_FINE * 1e9:.3f} ns steps out and back to "
                         f"{BACK_TO * 1e9:+.2f} ns (each point there twice, averaged), then T/2 - tau1 -+ "
                         f"{KINK_HALF * 1e9:.2f} ns in {KINK_STEP * 1e12:.0f} ps steps (a second deck); (1,0) its "
                         "mirror, out only; tau1, tau2 from up's width at e = 0 in "
                         "(0,0), (1,1); cycles where a "
                         "flop did not fire once (the detector's re-arm exceeded) left out: "
                         + (", ".join(f"{st} at {', '.join(f'{x * 1e9:+.2f}' for x in v)} ns"
                                      for st, v in pump["lost"].items() if v) or "none"),
            "pump.free_gain": f"benches/lib/model_pump.sp with the replica's ties opened after {FREE_LEAD} cycles: "
                              f"{FREE_PRE} cycles at each skewed state's lock point, then {FREE_POST} cycles "
                              f"{FREE_STEP * 1e9:.1f} ns later, read from the {FREE_SKIP + 1}th, against the held "
                              "curve between the same errors",
            "pump.compliance": "benches/lib/model_compliance.sp: DC sweeps of vcp over the supply in "
                               f"{COMPLIANCE_STEP * 1e3:.0f} mV steps, one side held on, the replica free, at codes "
                               + ", ".join(map(str, COMPLIANCE_CODES)),
            "filt": "benches/lib/model_filter.sp: .ac at vcp, network fitted to Z and vctrl / vcp (replica: r in "
                    "series with c_a; c_b = 0: CR joins vcpf to vz, which the replica amplifier keeps on vcpf, "
                    f"so it carries no current seen from vcp); fit within {filt['fit_err'] * 100:.2f} %",
            "filt.r_preset": "benches/lib/model_preset.sp: 1 uA into C1's node in each preset, operating points; "
                             "the mean of the three ("
                             + ", ".join(f"{c}: {r / 1e3:.2f} kOhm" for c, r in r_pre.items()) + ")",
            "noise.osc_phase": f"benches/lib/model_oscnoise.sp (.noise at {OSC_BIAS_POINTS} points of the cycle) "
                               f"and the ISF from {ISF_KICKS} kicks of {ISF_Q:.0e} C (isf.sp), band {band}, "
                               f"vctrl {v_mid:.3f} V",
            "noise.gate_gain": f"gategain.sp (chain_fit's chain, band {band}): at vctrl "
                               + ", ".join(f"{v:.3f}" for v in g_levels) + " V, the run as it stands and with "
                               f"DC currents into vga and vgb (about {GATE_DV * 1e3:.0f} mV), {OSC_SETTLE * 1e9:.0f}"
                               f" + {OSC_READ * 1e9:.0f} ns; frequency and gate means over the same window",
            "noise.gate_psd": f"benches/lib/model_gatenoise.sp: .noise of each group's mean gate voltage and of their "
                              f"difference at the operating point, band {band}, vctrl {v_mid:.3f} V",
            "noise.pump_current": "benches/lib/model_cpnoise.sp: .noise of the sources' difference current with "
                                  "both pumping into vcp (the replica amplifier closed), weighted by the on-time "
                                  "at each state's lock point: white by d, the low-frequency excess by d^2",
            "noise.ref_jitter, noise.div_jitter": "benches/lib/model_jitter.sp: .noise at the switching point of "
                                                  "the kit flop's first clock inverter and of cml2cmos's first "
                                                  "inverter, over their edge slopes",
        })
    fig.update(trap_c=c_trap, osc_step_err_max_ppm=osc_step_ppm)
    fig.update(i_unit_ua=bias["i_unit"] * 1e6, vlo_v=bias["vlo"], vmid_v=bias["vmid"], vhi_v=bias["vhi"])
    for b in BANDS:
        pb = sorted((v, f) for bb, v, f in points if bb == b)
        fig[f"f_band{b}_min_ghz"] = pb[0][1] / 1e9
        fig[f"f_band{b}_max_ghz"] = pb[-1][1] / 1e9
        fig[f"kvco_band{b}_mhz_v"] = (pb[-1][1] - pb[0][1]) / (pb[-1][0] - pb[0][0]) / 1e6
    pm = sorted((v, f) for b, v, f in points if b == band)
    fig["kvco_mid_mhz_v"] = float(np.interp(v_mid, [(a[0] + b[0]) / 2 for a, b in zip(pm[:-1], pm[1:])],
                                            [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(pm[:-1], pm[1:])])) / 1e6
    for v, c in cv["c_var"]:
        fig[f"c_var_{v:.3f}v_pf"] = c * 1e12
    fig.update(t_div2_ps=cv["t_div2"] * 1e12, t_cml2cmos_ps=cv["t_cml2cmos"] * 1e12)
    for r, d in t_mmd.items():
        fig[f"t_mmd_{r}_ps"] = d * 1e12
    fig.update(tau1_ns=pump["tau1"] * 1e9, tau2_ns=pump["tau2"] * 1e9)
    for st in SKEW_STATES:
        fig[f"lock_{st}_ns"] = pump["lock"][st]["e"] * 1e9
        e = np.array([c[0] for c in pump["curve"][st]])
        q = np.array([c[1] for c in pump["curve"][st]])
        fig[f"gain_{st}_ua"] = float(np.polyfit(e, q, 1)[0]) * 1e6
        fig[f"curve_{st}_from_ns"] = float(e.min()) * 1e9
        fig[f"curve_{st}_to_ns"] = float(e.max()) * 1e9
        fig[f"t_mclk_{st}_ns"] = pump["t_mclk"][st] * 1e9
        fig[f"t_rck_{st}_ns"] = pump["t_rck"][st] * 1e9
    # the folding's diagnostics: where the reference's falling edge meets the reference flop's reset in (0,1)
    # (e = T/2 - tau1) against the reach of the MASH's span from that state's lock point (negative: inside); the
    # largest departure of each skewed curve from its straight line over the span; the MMD's delay against the
    # LSB of the word standing at its pins during the edge (the next cycle's word in MMD_WORDS' order)
    t_half = T_REF / 2
    fig["kink_01_ns"] = (t_half - pump["tau1"]) * 1e9
    fig["kink_01_margin_ns"] = (t_half - pump["tau1"] - pump["lock"]["01"]["e"] - LOCK_SPAN) * 1e9
    for st in ("01", "10"):
        c = np.asarray(pump["curve"][st])
        el = pump["lock"][st]["e"]
        m = np.abs(c[:, 0] - el) <= LOCK_SPAN + 1e-15
        k = np.polyfit(c[m, 0], c[m, 1], 1)
        fig[f"curve_{st}_span_dev_fc"] = float(np.max(np.abs(c[m, 1] - np.polyval(k, c[m, 0])))) * 1e15
    nxt = {r: MMD_WORDS[i + 1] for i, r in enumerate(MMD_WORDS[:-1]) if r != 10}
    by_p0 = [[t_mmd[str(r)] for r, w in nxt.items() if w % 2 == b] for b in (0, 1)]
    if all(by_p0):
        fig["t_mmd_p0_step_ps"] = (np.mean(by_p0[1]) - np.mean(by_p0[0])) * 1e12
    fig["leak_hold_na"] = pump["leak"] * 1e9
    for st, r in free.items():
        fig[f"pump_free_{st}_ratio"] = r
    fig["pump_free_gain_pct"] = max(abs(r - 1) for r in free.values()) * 100
    fig.update(r1_kohm=filt["r1"] / 1e3, c1_pf=filt["c1"] * 1e12, c2_pf=filt["c2"] * 1e12, r3_kohm=filt["r3"] / 1e3,
               c3_pf=filt["c3"] * 1e12, c_var_lock_pf=filt["c_var"] * 1e12, replica_r_kohm=filt["replica"]["r"] / 1e3,
               replica_c_pf=filt["replica"]["c_a"] * 1e12, filter_fit_pct=filt["fit_err"] * 100)
    for c, r in r_pre.items():
        fig[f"r_preset_{c}_kohm"] = r / 1e3
    lf = dict((round(f), v) for f, v in l_osc)
    fig.update(osc_l_100khz_dbc=lf[100000], osc_l_1mhz_dbc=lf[1000000], osc_l_10mhz_dbc=lf[10000000],
               isf_rms=isf_rms, isf_dc_rel=isf_c0, isf_fit_resid=isf_resid)
    fig.update(gate_figures(gate_gain, gate_psd, v_mid))
    fig.update(vga_v=v_ga, vgb_v=v_gb)
    pn = dict((round(f), v) for f, v in pump_noise["01"])
    fig["pump_noise_01_1mhz_pa_rthz"] = float(np.sqrt(pn[1000000])) * 1e12
    rj = dict((round(f), v) for f, v in jit["ref"])
    dj = dict((round(f), v) for f, v in jit["div"])
    fig["ref_jitter_1mhz_fs_rthz"] = float(np.sqrt(rj[1000000])) * 1e15
    fig["div_jitter_1mhz_fs_rthz"] = float(np.sqrt(dj[1000000])) * 1e15
    return blocks, fig, mins


def run_rows(blocks_path, log):
    """The model's rows and the logic's lock rows on the blocks: {name: value}; raises when either is missing."""
    out = {}
    for what, cmd in (("model", [sys.executable, "-m", "model.rows", str(blocks_path)]),
                      ("logic", [sys.executable, "benches/logic.py", "--lock-rows", str(blocks_path),
                                "--out", str(Path(blocks_path).parent / "logic")])):
        w0 = time.time()
        res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        log(res.stderr[-3000:])
        got = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", res.stdout)
               if re.fullmatch(r"[-+0-9.eEinfa]+", m.group(2))}
        for line in res.stdout.splitlines():             # the case lines and a row without its figure
            if line.startswith(("case ", "lock_time_us:")):
                log(f"{what}: {line}")
        if res.returncode != 0 or not got:
            raise BenchError(f"{what}: `{' '.join(cmd)}` exited {res.returncode} with {len(got)} figures")
        out.update(got)
        out[f"{what}_minutes"] = (time.time() - w0) / 60
    return out


OWED = ("lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "inband_delta_db", "fold_cut_db",
        "channels_locked")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/work/model"))
    ap.add_argument("--measure-only", action="store_true", default=bool(os.environ.get("MODEL_MEASURE_ONLY")),
                    help="stop after blocks.json, no model and no logic (also MODEL_MEASURE_ONLY=1, for `make blocks` "
                         "through signoff)")
    ap.add_argument("--out", default="", help="also copy blocks.json here (tests/cases/blocks_{corner}.json)")
    args = ap.parse_args()
    run_dir = Path(args.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    corner, vdd, temp, header, netlist = corner_inputs(run_dir)
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    w0 = time.time()
    blocks, fig, mins = measure(run_dir, corner, vdd, temp, header, netlist, log)
    cmd = "python3 benches/model.py" + (" --measure-only" if args.measure_only else "")
    hdr = os.environ.get("SIGNOFF_HEADER", "the kit, tt")
    blocks.runs["generator"] = f"{cmd} at corner {corner} (SIGNOFF_HEADER {hdr}); written by the bench, not by hand"
    blocks.save(run_dir / "blocks.json")
    if args.out:
        shutil.copyfile(run_dir / "blocks.json", args.out)
    fig["measure_minutes"] = (time.time() - w0) / 60
    for k, v in mins.items():
        fig[f"minutes_{k}"] = v
    print(f"model: corner {corner}, blocks {run_dir / 'blocks.json'}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if args.measure_only:
        return 0
    rows = run_rows(run_dir / "blocks.json", log)
    for k, v in rows.items():
        if k not in fig:
            print(f"{k} = {v:.6g}")
    missing = [k for k in OWED if k not in rows]
    if missing:
        print(f"model bench: FAILED: no {', '.join(missing)} from the model or the logic", file=sys.stderr)
        return 1
    print(f"cpu_s = {sum(os.times()[2:4]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, chain_fit.NoDivision, OSError, ValueError, IndexError, KeyError,
            subprocess.CalledProcessError) as exc:
        print(f"model bench: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
