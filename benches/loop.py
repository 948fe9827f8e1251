#!/usr/bin/env python3
"""Loop bench: the specification's two runs of lo_synth's loop at one corner (design review, RV7).

The whole transistor loop costs 60 to 100 minutes a corner for 2.7 us, so the bench runs, one after another:

0. Fit: the oscillator's static tuning curve (benches/lib/chain_fit.py: bias, oscillator, coil, divide-by-two,
   buffer, cml2cmos, each point its own operating point) in the bands around the channel, and the chain with the
   divider for its delay from ck to fdiv and the varactors' capacitance at vctrl. Every frequency is step-free:
   the trapezoidal rule runs the oscillator slow by c e, e from each reading's own time points and c fitted once
   from the lock point read at 50 and 200 points a cycle (benches/lib/trap_error.py; fit_step_ppm, trap_c). From
   it the bench picks what the sequencer would: of the bands whose range holds the lock point, the one whose vmid
   frequency lies nearest the target (rtl/bandsearch.sv; both neighbours of the pick are read, whatever band is
   tried first), the skew direction that swings vcp toward vmid (DR8), and the pump code of the trim rule (DR3:
   (20 + code) d = K_TRIM, d the ladder's chord f(vhi) - f(vlo), or twice its half on the lock point's side when
   the lock point lies in an outer quarter); and the start, the vctrl START_PPM off lock on the side of the vmid
   preset (RV2: 300 to 1000 ppm; the ladder's presets lie 2000 to 3000 ppm apart, so no preset lies in that
   window in every case).
1. The model's blocks, measured at this corner in this run (bias_beta's operating point and the filter's network
   by benches/model.py's measure_bias and measure_filter; the pump's charge curve in the run's skew state at its
   pump code, vcp held at its lock level, over the lock point's MASH span, with the detector's tau1, tau2, mclk
   and rck delays in that state: pump_sweep), into blocks/loop_blocks.json. The curve's zero is the lock offset
   that places the settling run's release.
2. Settling run: bias, detector, pump and filter as transistors, the MASH as RTL through d_cosim, the retime
   flops, the oscillator and the dividers behavioural and fitted to step 0 (one XSPICE d_osc cycle a divider cycle,
   following the step-free curve divided by the cycle's ratio, exact in time; the ratio registers of the
   transistor divider's convention; its measured delay; the varactors' capacitance on vctrl). From preset codes
   (band, pump code, skew) and the filter charged to the start's vctrl (.ic, the pump holding), the hold is
   released with the divider PHASE0 from its lock offset, the loop locks, the reference takes a STEP_S phase step,
   and the run settles. Both offsets lie on the skew state's long side (long_side), away from the re-arm bound. It
   prints the start error, the lock time and the step's settling time (RV2), the detector's re-arm against the
   next edge of either input and its lost edges (detector_margins); `freq_error_ppm` is the LO's error over the
   last 0.5 us (the LO's cycles counted exactly between the divider's edges).
3. The model's comparison (model_agreement): the edge-by-edge model (model/step.py) on the blocks of step 1 and the
   fit's oscillator, divider delay and varactors (model.step.with_fit) takes the same step on the same MASH words
   (words_before_step checks them against the model's twin), and `step_error_pct` is the largest difference of
   the two phase responses over 2 us after the step edge, as a share of the settling run's peak. Both responses
   go to step_response.csv in the run folder.
4. Transistor run: the whole transistor deck (cells/lo_synth.sp, the MASH through d_cosim) started in lock from
   the settling run's state (its filter and pump node voltages by .ic, moved by the step's predicted error at the
   deck's cap, held_shift; the reference placed on the divider's edges by a short first pass, the detector cleared
   before the release: pfd_clear), ten reference cycles: five with the divider lagging its lock point by STEP_S,
   five leading by it. It prints the divider's count errors against the retimed MASH words (0 is right), the
   pump's correction sign in each half (the filter's charge against the measured phase error: 0 sign errors is
   right), `power_mw` of the whole deck, vctrl's 144 MHz and second-harmonic components (RV11), and the first
   pass's held deck against the fit, both step-free (held_fit_ppm, held_step_ppm).

Prints `name = number` for signoff (bench `loop`) and the minutes of each step (`*_minutes`); exits non-zero when a
run or a measurement fails (a failed model measurement or comparison after the transistor run, with every other
figure printed). Run by
signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD; by hand the corner's
header is made from the kit (tt only) and the cells from cells/.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit, loop_nodeset, schematic, trap_error  # noqa: E402
from benches.lib.spice_raw import crossings, read_raw  # noqa: E402
from model.channels import F_REF, channel  # noqa: E402
from model.mash111 import mean_ratio  # noqa: E402

T_REF = 1.0 / F_REF
STEP_S = 0.5e-9            # the reference phase step of the settling run; the transistor run's phase offsets
WINDOW = 0.5e-6            # the frequency error is read over the last WINDOW
LOCK_PPM = 50              # the lock criterion of the printed lock and settling times (lock_typical's limit)

# settling run
T_PRESET = 40e-9           # hold released; the MASH leaves reset with the pump (the operating point starts at the
                           # start's charge: nothing to settle)
T_STEP = 1.4e-6            # the reference's phase step: the lock's tail must be over in the 0.5 us before it, whose
                           # frequency the step's response is read against (at 1.2 us, tt read 70 ppm of tail there
                           # and step_error_pct 30 %)
T_STOP = 3.0e-6            # the step settles to 50 ppm in 1.0 to 1.2 us, before the last 0.5 us
PHASE0 = 0.5e-9            # the divider's edge this far from its lock point at the release, on the long side
RESET_S = 0.6e-9           # the detector's reset after its later edge, with margin (tau1 0.3 to 0.6 ns): pfd_clear
START_PPM = 400            # the start: the filter's nodes charged (.ic, the pump holding) to the vctrl this far off
                           # lock, on the side of the vmid preset (RV2: 300 to 1000 ppm)
SETTLE_TMAX = 100e-12      # maximum time step of the settling run; the detector's edges are found by ngspice's
                           # truncation error (the flops' resets are internal edges, no source breakpoint marks them).
                           # At 200 ps (22 % less time) the tt run stopped at 1.42 us on such an edge
SETTLE_TRTOL = 15          # trtol, which XSPICE devices otherwise cut to 1 (.options xtrtol): 13 % less time than
                           # ngspice's own 7 over the first 0.5 us at tt, vctrl within 2 mV of it; at 50 the step ran
                           # at its cap into the up pulse's falling edge and the ff_cold run of band 16 stopped at
                           # 2.69 us (time step too small, trouble with node nbias; doc/failures.md)

# transistor run
T_HOLD_B = 21e-9           # the oscillator and dividers start while the pump holds and the MASH is reset: the
                           # retime flops start at P = 0 (the divider at 4); the word is 10 from the first mclk,
                           # about 6 ns, at P from the next rck, and the first period at 10 ends by 18.4 ns (ff_cold)
PRE_END = 0.3e-9           # the first pass stops this long after T_HOLD_B; the divider's later edges follow from its
                           # last period at 10 (P holds 10 until the release)
RELEASE_LEAD = 1e-9        # the release comes this long before the first counted cycle's earlier edge, T_HOLD_B at
                           # the soonest
CYCLES_B = 10              # reference cycles after the release: the first half lagging, the second leading
OP_ITL1 = 400              # the whole deck's operating point: Newton iterations before gmin and source stepping
PPC_B = 30                 # time points an oscillator cycle (xtrtol 50: the deck runs at its cap); the start's vctrl
                           # makes up the step's predicted error (about -2200 ppm), so the run starts at lock
HELD_FIT_PPM = 100         # the held whole deck against its fit, both step-free (RV13)

# pump code rule (DR3, as rtl/trim.sv and rtl/seq.sv apply it; model/linear.py trim_setting): the code that holds
# (20 + code) x d = K_TRIM, f at the oscillator, d = f(vhi) - f(vlo), or twice the change over the half window
# from vmid to the end on the lock point's side when the lock point lies in an outer quarter of the ladder
# (4 |f_t - f(vmid)| > f(vhi) - f(vlo)), where the whole ladder's chord misreads the local gain
K_TRIM = 1.76e9             # Hz (register TRIMK 6258): fc 1 MHz in the middle of the model's band spread
                           # (benches/design/loop_ac.py: (20 + code) = 4920 MHz/V / Kvco at I_unit 19.9 uA)

# the oscillator's points of the fit: start-up, then the frequency averaged over whole cycles (6 + 6 ns reads
# within about 0.02 % of a 12 + 12 ns reading: the tuning bench's measurement, benches/tuning.py)
FIT_SETTLE = 6e-9
FIT_READ = 6e-9
# the trapezoidal rule's c: the lock point read with the step capped at 50 (the truncation control then sets
# about 37) and at 200 points a cycle
TRAP_COARSE = 50
TRAP_FINE = 200
C_NOMINAL = 1.2            # c for the provisional band only (1.18 to 1.24 over the corners)

# the bands tried first at each corner (cap_cmim's spread moves the whole array; higher code, lower frequency); the
# fit reads both neighbours of the band it picks whatever the guess (band 16 at ff_cold since the step-free fit)
BAND_GUESS = {"tt": 13, "ss_hot": 10, "ff_cold": 16}   # the bands the sequencer's rule picks for LK
# the lock offset of the divider's edge from the reference in the skewed states (behind in (0,1), ahead in
# (1,0)), for the start's phase error only (the settling runs of this release's bench read 1.83 ns at tt in (1,0),
# 2.19 ns at ss_hot and 1.59 ns at ff_cold in (0,1)); the settling run measures the real one
LOCK_NS = {"tt": 1.85, "ss_hot": 2.2, "ff_cold": 1.6}

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TT_HEADER = """* tt (stand-alone run)
.lib {m}/cornerMOSlv.lib mos_tt
.lib {m}/cornerRES.lib res_typ
.lib {m}/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
"""
LOOP_CELLS = ["bias_beta", "pfd_sr", "cp", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos", "tspc23", "mmd_ext",
              "retime"]
DRAWN_CELLS = ["pfd_sr", "cp"]     # extracted and merged by `make layout` (layout/merge_fingers.py)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------- helpers ------

def bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


def count_transistors(netlist_text, top):
    """Transistors under subckt `top`, expanded through the hierarchy (m counts as one instance)."""
    subckts, body = {}, None
    for line in netlist_text.splitlines():
        words = re.split(r"\s\$|;", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":  # the first definition of a name holds, as in ngspice
            body = subckts.setdefault(words[1].lower(), []) if words[1].lower() not in subckts else []
        elif key == ".ends":
            body = None
        elif body is not None and key.startswith("x"):
            master = [w for w in words[1:] if "=" not in w][-1].lower()
            body.append(master)
    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        if name.startswith("sg13_lv_") or name.startswith("sg13_hv_"):
            return 1
        memo[name] = sum(count(m) for m in subckts.get(name, []))
        return memo[name]

    return count(top.lower())


def loop_transistors(cells_text=None):
    """Transistors of the whole loop deck: the leaf cells, the parents, and the kit cells they use. The leaf
    cells' schematics by default: a drawn block's extracted netlist lists a device once a finger."""
    if cells_text is None:
        cells_text = "\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in LOOP_CELLS)
    text = cells_text + (ROOT / "cells/mmd.sp").read_text() + (ROOT / "cells/lo_synth.sp").read_text()
    return count_transistors(text + KIT_CELLS.read_text(), "lo_synth")


def cap_cmim(subckt, inst):
    """Nominal capacitance of a cap_cmim instance of a block's schematic (benches/lib/schematic.py)."""
    try:
        return schematic.cap_cmim(subckt, inst)
    except ValueError as err:
        raise BenchError(str(err)) from None


def skew_lines(vdd, sel, t_release):
    """The detector's skew select: (0,0) while the pump holds, the chosen state from the release. The bench
    starts 0.5 ns from the lock point, where the sequencer, whose loop acquires at (0,0), has already set the
    skew at its first good lock window. In (1,0) rck is fdiv delayed by the tau2 replica, which fires only while fdiv stays high
    longer than tau2; the retime flops start at P = 0 (their held nodes at DC), at which the divider divides by
    4 and fdiv is high for 3 ck periods (about 2 ns): a deck started in (1,0) never retimes a word and stays at
    4. In (0,0) rck is fdiv itself, and the MASH's reset word (10) reaches the divider within two cycles."""
    lines = []
    for name, on in (("sel_r", sel[0]), ("sel_d", sel[1])):
        lines.append(f"v{name.replace('_', '')} {name} 0 pwl(0 0 {t_release:.4e} 0 {t_release + 50e-12:.4e} "
                     f"{vdd * on:g})")
    return "\n".join(lines)


def release_lines(vdd, sel, preset, t):
    """The sources of a deck's start: the skew (skew_lines), the oscillator's enable, the pump's hold and the
    filter's preset (01 vlo, 10 vmid, 11 vhi; 0 none) until t, then released (00), and the MASH's reset until t."""
    lv = lambda x: f"{{vdd*{x}}}"  # noqa: E731
    step = lambda a, b: f"pwl(0 {a} {t:.4e} {a} {t + 50e-12:.4e} {b})"  # noqa: E731
    return "\n".join([skew_lines(vdd, sel, t), "ven en 0 {vdd}",
                      f"vhold hold 0 {step('{vdd}', 0)}",
                      f"vpr1 preset1 0 {step(lv(preset >> 1), 0)}",
                      f"vpr0 preset0 0 {step(lv(preset & 1), 0)}",
                      f"vrstn rst_n 0 {step(0, '{vdd}')}"])


def ref_pwl(vdd, edges, t_stop, rise=20e-12):
    """The reference as a PWL: rising edges at `edges` (then periodic to t_stop), high for half a period, or
    up to 0.3 ns before the next edge where an edge was added during the hold (pfd_clear)."""
    edges = sorted(edges)
    while edges[-1] + T_REF < t_stop:
        edges.append(edges[-1] + T_REF)
    pts = [(0.0, 0.0)]
    for k, t0 in enumerate(edges):
        high = T_REF / 2 if k + 1 == len(edges) else min(T_REF / 2, edges[k + 1] - t0 - 0.3e-9)
        if high < 0.2e-9:
            raise BenchError(f"reference edges {t0:.4e} and {edges[k + 1]:.4e} s lie too close")
        pts += [(t0, 0.0), (t0 + rise, vdd), (t0 + high, vdd), (t0 + high + rise, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def pfd_state(refs, divs, t_a):
    """The tri-state detector's state just before t_a from its input edges: ("clear", None), ("up", t) or ("dn", t),
    with t the edge that set the flop still waiting (a reset as soon as both flops are set)."""
    up = dn = None
    for t, kind in sorted([(r, "r") for r in refs if r < t_a] + [(d, "d") for d in divs if d < t_a]):
        if kind == "r":
            up = t if up is None else up
        else:
            dn = t if dn is None else dn
        if up is not None and dn is not None:
            up = dn = None
    if up is not None:
        return "up", up
    if dn is not None:
        return "dn", dn
    return "clear", None


def pfd_clear(refs, divs, t_a, t_keep, t_release):
    """Reference edges that leave the detector clear (both flops reset) just before t_a, the earlier edge of the
    pair that the loop starts from, so that the release pairs each reference edge with its own divider edge.
    A placed reference moves its phase during the hold; where that leaves a divider edge unanswered, the detector
    would pair every later divider edge with the next reference edge (a phase error one period off, which the
    ff_cold transistor run of commit 3d85149 met: dn for 4.8 ns a cycle). An unanswered divider edge gets a
    reference edge of its own, 1 ns after it, or 1.2 ns before it (or at the latest time allowed) where the reset would not end before the
    release (once the skew is set, a reset under way lasts tau2 longer and eats the next reference edge, as the
    first ss_hot settling run of this bench met); an unanswered reference edge (not before t_keep, the MASH's
    first clock) is dropped. The pair's reset (tau1 after its later edge) must end RESET_S before the release
    and before t_a. Returns the new list of edges."""
    refs = sorted(refs)
    limit = min(t_release, t_a) - RESET_S
    for _ in range(6):
        state, t_set = pfd_state(refs, divs, t_a)
        if state == "clear":
            return refs
        if state == "dn":
            earlier = [x for x in list(refs) + list(divs) if x < t_set]
            t_prev = max(earlier) if earlier else 0.0
            after = t_set + min(1e-9, 0.45 * (t_a - t_set))
            before = t_set - 1.2e-9
            if after <= limit:
                refs = sorted(refs + [after])
            elif t_set <= limit and before >= t_prev + 1e-9:
                refs = sorted(refs + [before])
            elif t_set + 0.1e-9 <= limit:
                # a divider edge just before the release (the divider runs at 4 through the preset): answered at
                # the limit itself, whose reset (tau1, under RESET_S) still ends before the release
                refs = sorted(refs + [limit])
            else:
                raise BenchError(f"the detector holds a divider edge at {t_set:.4e} s with no room to answer it "
                                 f"before {limit:.4e} s")
        else:
            if t_set <= t_keep:
                raise BenchError(f"the detector holds the reference edge at {t_set:.4e} s")
            refs = [r for r in refs if r != t_set]
    raise BenchError("the detector's pairing at the release could not be cleared")


def run_ngspice(deck):
    """Run one deck in its folder; raise with the reason if ngspice failed or complained."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        res = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=env, stdout=log,
                             stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)\berror\b|failed to load|cannot open|has already run|timestep too small", line)
           and "no error" not in line.lower()]
    if bad or res.returncode != 0 or not deck.with_suffix(".raw").exists():
        raise BenchError(f"ngspice failed on {deck.name} (exit {res.returncode}): {bad[:6]}; see {log_path}")


def compile_rtl(run_dir, top, sources, frac, out):
    vvp = run_dir / out
    subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.FRAC={frac}", "-o", str(vvp)]
                   + [str(ROOT / s) for s in sources], check=True)
    return vvp


def windows(edges, cycles, a, b, f_target, width=100e-9, hop=20e-9):
    """LO error (ppm) over sliding windows in [a, b]: (window centres, errors). `edges` are times at which the LO
    has run `cycles` cycles (its own edges with cycles 0, 1, 2, ..., or the divider's with the counts between)."""
    mids, errs = [], []
    for s in np.arange(a, b - width + 1e-12, hop):
        i = np.nonzero((edges >= s) & (edges <= s + width))[0]
        if i.size > 2:
            mids.append(s + width / 2)
            errs.append(((cycles[i[-1]] - cycles[i[0]]) / (edges[i[-1]] - edges[i[0]]) / f_target - 1) * 1e6)
    return np.array(mids), np.array(errs)


def settled_after(mids, errs, limit=LOCK_PPM, width=100e-9):
    """The end of the first window after which every window is within `limit` ppm (nan if none)."""
    bad = np.nonzero(np.abs(errs) > limit)[0]
    if bad.size == 0:
        return mids[0] + width / 2 if mids.size else float("nan")
    if bad[-1] == mids.size - 1:
        return float("nan")
    return mids[bad[-1] + 1] + width / 2


# -------------------------------------------------------------------------------------------- 0. fit ---------

def sequencer_band(tried, levels, vmid, f_t):
    """The sequencer's band (rtl/bandsearch.sv): of the bands whose static curve (f_osc at `levels`, the pump's
    window and its middle) holds the target f_t inside the window, the one whose frequency at the vmid preset lies
    nearest the target (DR12: its lock point keeps the most of its range to each edge). None if no band holds it."""
    held = [b for b, f in tried.items() if f[0] <= f_t <= f[-1]]
    return min(held, key=lambda b: abs(float(np.interp(vmid, levels, tried[b])) - f_t)) if held else None


def fit(run_dir, header, netlist, corner, vdd, chan, deck_ppc=PPC_B, log=print):
    """Band, start, skew and pump code from the oscillator's static curves at this corner, every frequency with
    the trapezoidal rule's error taken out (benches/lib/trap_error.py): each reading's own step term e, and c
    fitted once from the provisional lock point read at TRAP_COARSE and TRAP_FINE points a cycle. The same point
    read at the whole deck's cap and truncation control (deck_ppc, xtrtol 50) gives the whole deck's own c."""
    f_t = 2 * F_REF * mean_ratio(chan.frac)            # the oscillator's target
    w_lo, w_hi = 0.30, vdd - 0.29                      # the pump's compliance window
    levels = [w_lo, (w_lo + w_hi) / 2, w_hi]
    read, tried = {}, {}
    trap = {}

    vread = {}                                         # vctrl's own mean at each point (chain_fit.curves)

    def points(pts, tag, ppc=chain_fit.PTS_CYCLE, **deck):
        f, ladder, e, vm = chain_fit.curves(run_dir, header, netlist, pts, tag=tag, ppc=ppc, t_settle=FIT_SETTLE,
                                            t_read=FIT_READ, step_terms=True, read_vctrl=True, **deck)
        vread[tag] = vm
        return f, e, ladder

    def measure(bands):
        tag = f"fit_{len(read)}"
        f, e, ladder = points([(b, v) for b in bands for v in levels], tag)
        for i, b in enumerate(bands):
            read[b] = (f[3 * i:3 * i + 3], e[3 * i:3 * i + 3], vread[tag][3 * i:3 * i + 3])
            if "c" in trap:
                tried[b] = np.array([trap_error.correct(x, y, trap["c"]) for x, y in zip(*read[b][:2])])
        return ladder

    guess = BAND_GUESS.get(corner, 14)
    ladder = measure([guess - 1, guess, guess + 1])
    for _ in range(4):                                 # walk toward the target if it lies outside (by count)
        raw = {b: v[0] for b, v in read.items()}
        lo_band, hi_band = min(raw), max(raw)
        if raw[hi_band][-1] > f_t and raw[hi_band][0] > f_t:
            ladder = measure([hi_band + 1, hi_band + 2])
        elif raw[lo_band][0] < f_t and raw[lo_band][-1] < f_t:
            ladder = measure([lo_band - 2, lo_band - 1])
        else:
            break
    # c from one point read at two steps: the lock point of the band that the curves pick with a nominal c (with
    # none, ff_cold's provisional band was 15 against 16 at the end, and c had to be read again)
    raw = {b: np.array([trap_error.correct(x, y, C_NOMINAL) for x, y in zip(*v[:2])]) for b, v in read.items()}
    band_p = sequencer_band(raw, levels, ladder[1], f_t)
    if band_p is None:
        raise BenchError(f"no band of {sorted(raw)} holds {f_t / 1e9:.5f} GHz inside the window")
    v_p = float(np.interp(f_t, raw[band_p], levels))

    def trap_fit(band_x, v_x, tag):
        fc, ec, _ = points([(band_x, v_x)], f"{tag}_coarse", TRAP_COARSE)
        ff, ef, _ = points([(band_x, v_x)], f"{tag}_fine", TRAP_FINE)
        c, f0 = trap_error.fit_c(fc[0], ec[0], ff[0], ef[0])
        # the error's next term (e squared) is not negligible at the whole deck's 31 points a cycle (c 1.213 at 56
        # points, 1.227 at 31 at tt: 47 ppm there), so the whole deck gets a c of its own step
        fd, ed, _ = points([(band_x, v_x)], f"{tag}_deck", tmax=1 / (deck_ppc * read[band_x][0].max() * 1.03),
                           trtol=50)
        c_deck, _ = trap_error.fit_c(fd[0], ed[0], ff[0], ef[0])
        trap.update(c=c, band=band_x, v=float(vread[f"{tag}_fine"][0]), f0=f0, e_coarse=float(ec[0]),
                    e_fine=float(ef[0]), c_deck=c_deck, e_deck=float(ed[0]))
        for b, (fx, ex, _) in read.items():
            tried[b] = np.array([trap_error.correct(x, y, c) for x, y in zip(fx, ex)])
        log(f"loop fit: trapezoidal c {c:.3f} at band {band_x}, vctrl {v_x:.4f} V: {fc[0] / 1e9:.6f} GHz at "
            f"{_ppc(ec[0]):.0f} points a cycle, {ff[0] / 1e9:.6f} at {_ppc(ef[0]):.0f}, {f0 / 1e9:.6f} step-free; "
            f"c {c_deck:.3f} at the whole deck's {_ppc(ed[0]):.0f} points a cycle ({fd[0] / 1e9:.6f} GHz)")

    trap_fit(band_p, v_p, "fit_trap")

    for _ in range(4):                                 # both neighbours of the pick read, as the search counts them
        b = sequencer_band(tried, levels, ladder[1], f_t)
        new = [x for x in (b - 1, b + 1) if b is not None and 0 <= x <= 31 and x not in tried]
        if not new:
            break
        ladder = measure(new)
    band = sequencer_band(tried, levels, ladder[1], f_t)
    if band is None:
        raise BenchError(f"no band of {sorted(tried)} holds {f_t / 1e9:.5f} GHz inside the window")
    if band != trap["band"]:
        # c read again on the band picked: at ff_cold c read on band 15 left the held deck on band 16 at +136 ppm
        trap_fit(band, float(np.interp(f_t, tried[band], levels)), "fit_trap_band")
    c = trap["c"]
    mid = (w_lo + w_hi) / 2
    # the chosen band, read at two more points for the behavioural oscillator's table. The table's voltages are
    # vctrl's own means over each reading, not the source's: the oscillator's start-up leaves vctrl 4 mV above
    # its source at tt while the frequency is read, which read the held whole deck 106 to 142 ppm off its fit
    vs = [w_lo, w_lo + (w_hi - w_lo) / 4, mid, w_hi - (w_hi - w_lo) / 4, w_hi]
    f_more, e_more, _ = points([(band, vs[1]), (band, vs[3])], "fit_band")
    f_more = [trap_error.correct(x, y, c) for x, y in zip(f_more, e_more)]
    f_band = np.array([tried[band][0], f_more[0], tried[band][1], f_more[1], tried[band][2]])
    e_band = np.array([read[band][1][0], e_more[0], read[band][1][1], e_more[1], read[band][1][2]])
    vm = read[band][2]
    vt = [float(vm[0]), float(vread["fit_band"][0]), float(vm[1]), float(vread["fit_band"][1]), float(vm[2])]
    if np.any(np.diff(vt) <= 0):
        raise BenchError(f"the fit's vctrl readings {np.round(vt, 4)} V are not in order")
    v_lock = float(np.interp(f_t, f_band, vt))
    ch = chain_fit.chain(run_dir, header, netlist, vdd, band, v_lock, ratio=10, tag="fit_chain",
                         t_settle=FIT_SETTLE, t_read=FIT_READ)
    f_vlo, f_vhi = np.interp(ladder[0], vt, f_band), np.interp(ladder[2], vt, f_band)
    f_vmid = np.interp(ladder[1], vt, f_band)
    outer = 4 * abs(f_t - f_vmid) > f_vhi - f_vlo
    d = 2 * abs((f_vhi if f_t > f_vmid else f_vlo) - f_vmid) if outer else f_vhi - f_vlo
    code = int(round(K_TRIM / d)) - 20
    if not 0 <= code <= 127:
        raise BenchError(f"the trim rule gives pump code {code}, outside 0..127 (chord {d / 1e6:.2f} MHz, "
                         f"{'outer quarter' if outer else 'whole ladder'})")
    sel = (0, 1) if v_lock < ladder[1] else (1, 0)     # (0,1) swings vcp up: for a lock point below vmid (DR8)
    # the start: the filter charged to the vctrl START_PPM off lock, on the side of the sequencer's vmid preset
    # (the ladder's presets lie 2000 to 3000 ppm apart, so none lies 300 to 1000 ppm off lock in every case)
    vmid_err = (np.interp(ladder[1], vt, f_band) / f_t - 1) * 1e6
    side = 1.0 if vmid_err >= 0 else -1.0
    v_start = float(np.interp(f_t * (1 + side * START_PPM * 1e-6), f_band, vt))
    out = dict(band=band, v_start=v_start, start_est_ppm=side * START_PPM, vmid_err_ppm=float(vmid_err),
               v_lock=v_lock, sel=sel, icp=code,
               vt=vt, f_band=f_band, ladder=ladder, t_fdiv=ch["t_fdiv"], c_vctrl=ch["c_vctrl"],
               counts=ch["counts"], kvco=float(np.interp(v_lock, (np.array(vt[:-1]) + vt[1:]) / 2,
                                                         np.diff(f_band) / np.diff(vt))),
               f_target=f_t, bands_read=sorted(tried), trap_c=c, trap_c_deck=trap["c_deck"], trap=trap,
               fit_step_ppm=float(np.mean([trap_error.error_ppm(x, c) for x in e_band])),
               tried={b: [float(x) for x in v] for b, v in tried.items()}, levels=levels, window=(w_lo, w_hi))
    # one more point where the whole deck is held (its lock point plus the step's shift at its cap): the table
    # is linear between points 0.15 to 0.22 V apart, and at ff_cold the held deck read +215 ppm from it midway
    v_h = v_lock + held_shift(out, deck_ppc)
    if w_lo < v_h < w_hi:
        fh, eh, _ = points([(band, v_h)], "fit_held")
        vh = float(vread["fit_held"][0])
        k = int(np.searchsorted(vt, vh))
        if 0 < k < len(vt) and min(vh - vt[k - 1], vt[k] - vh) > 5e-3:
            out["vt"] = vt[:k] + [vh] + vt[k:]
            out["f_band"] = np.insert(f_band, k, trap_error.correct(fh[0], eh[0], c))
    log(f"loop fit: band {band} (read {out['bands_read']}), lock at vctrl {v_lock:.3f} V, start {v_start:.4f} V "
        f"({side * START_PPM:+.0f} ppm; vmid {vmid_err:+.0f} ppm), skew {sel}, pump code {code}, "
        f"Kvco {out['kvco'] / 1e6:.1f} MHz/V, divider delay {ch['t_fdiv'] * 1e12:.0f} ps, "
        f"C(vctrl) {ch['c_vctrl'] * 1e12:.2f} pF, the static points' step error {out['fit_step_ppm']:+.0f} ppm")
    return out


def _ppc(e):
    """Points a cycle of a uniform step with step term e."""
    return 2 * np.pi / np.sqrt(12 * e)


def fit_curve(f, v):
    """The fit's step-free frequency at vctrl v in its band: the table, with the point where c was read."""
    vt, fb = list(f["vt"]), list(f["f_band"])
    if not vt[0] <= v <= vt[-1]:
        raise BenchError(f"vctrl {v:.4f} V lies outside the fit's table ({vt[0]:.3f} to {vt[-1]:.3f} V)")
    tr = f["trap"]
    if tr["band"] == f["band"] and vt[0] < tr["v"] < vt[-1]:
        k = int(np.searchsorted(vt, tr["v"]))
        vt.insert(k, tr["v"])
        fb.insert(k, tr["f0"])
    return float(np.interp(v, vt, fb))


# ----------------------------------------------------------------------------------- 1. settling run ---------

def settle_deck(run_dir, header_text, cells_path, vdd, chan, f, ref_edges, t_stop, raw):
    """The settling run's deck: transistor bias, detector, pump and filter; the MASH as RTL through d_cosim; the
    retime flops, the oscillator and the divider as behaviour fitted at this corner.

    Behavioural oscillator and divider: the divider's cycle k holds r_k cycles of ck = f_osc / 2, so one cycle of
    an XSPICE d_osc whose frequency is f_ck(vctrl) / r_k is one divider cycle, its phase the oscillator's phase
    divided by r_k (d_osc integrates its frequency over each time step). f_ck(vctrl) is the static curve read at
    this corner (benches/lib/chain_fit.py); r_k is P as it stands when the cycle starts, as in the transistor
    divider (the transistor run counts it so). fdiv is d_osc's edge delayed by the divider's measured delay.
    Only the divider's edges are simulated, not the 1.5 GHz clock."""
    cv, fv = behavioural_curve(f, vdd)                 # the fit's curve, linear between its levels
    table = ", ".join(f"{v:.5f}, {x / 2e8:.9f}" for v, x in zip(cv, fv))     # ck = f_osc / 2, in 100 MHz
    c = bits(f["icp"], 7)
    sel_r, sel_d = f["sel"]
    lv = lambda x: f"{{vdd*{x}}}"  # noqa: E731
    v0 = f["v_start"]
    ff = lambda name, d, clk, q, init: f"a{name} {d} {clk} nul nul {q} {q}b ff{init}"  # noqa: E731
    return f"""* lo_synth loop bench, settling run: channel {chan.name}, band {f['band']}, pump code {f['icp']}, skew ({sel_r},{sel_d})
{header_text}
.include {cells_path}
.include {ROOT / 'benches/lib/mash_cosim.sp'}
vdd vdd 0 {{vdd}}
vss vss 0 0
vref ref 0 pwl({ref_pwl(vdd, ref_edges, t_stop)})
{''.join(f'vi{6 - k} icp{6 - k} 0 {lv(v)}' + chr(10) for k, v in enumerate(c))}
{release_lines(vdd, f["sel"], 0, T_PRESET)}
xmash mclk rst_n w3 w2 w1 w0 vdd vss mash_cosim
* the start: the pump holds, the preset is released (00) and the filter's capacitor nodes (C1's node, vcp, vctrl)
* sit at the vctrl {f['start_est_ppm']:+.0f} ppm off lock, held through the operating point; the pump's nodes
* keep their own operating point (vcpf = vcp through RF, vrep and vdum on it)
.ic v(xlpf.c1)={v0:.5f} v(vcp)={v0:.5f} v(vctrl)={v0:.5f}
* ---- transistors, as in cells/lo_synth.sp ----
xbias vdd vss en nbias pbias ncas pcas vlo vmid vhi bias_beta
xpfd ref fdiv sel_r sel_d vdd vss up upb dn dnb mclk rck pfd_sr
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcp cp
xlpf vcp preset1 preset0 vlo vmid vhi vdd vss vctrl lpf
* ---- retime flops as behaviour: rck from the detector's replica, loaded as the four flops load it ----
* In transistors they took a third of this run's time (their dynamic nodes); the retime bench and the transistor
* run hold the flops themselves
arin [w3 w2 w1 w0 rck] [dw3 dw2 dw1 dw0 drck] adc_s
{ff('r3', 'dw3', 'drck', 'dp3', 0).replace(' ff0', ' ffr')}
{ff('r2', 'dw2', 'drck', 'dp2', 0).replace(' ff0', ' ffr')}
{ff('r1', 'dw1', 'drck', 'dp1', 0).replace(' ff0', ' ffr')}
{ff('r0', 'dw0', 'drck', 'dp0', 0).replace(' ff0', ' ffr')}
.model ffr d_dff(ic=0 clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
crck rck 0 55f
* ---- behavioural oscillator and divider, fitted at this corner (band {f['band']}) ----
* the varactors' capacitance at vctrl under oscillation, returned to the filter's reference
cvar vctrl vdd {f['c_vctrl']:.4e}
* ratio register: the cycle that starts at a wrap holds P as it stands then (the transistor divider, cells/mmd.sp:
* the period from fdiv edge k to k + 1 holds the P that stands just before edge k; the retime flops change P
* just after each edge); 10 at first
.model adc_s adc_bridge(in_low={{vdd/2-0.01}} in_high={{vdd/2+0.01}} rise_delay=1e-12 fall_delay=1e-12)
.model ff1 d_dff(ic=1 clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ff0 d_dff(ic=0 clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
anul nul lo_s
.model lo_s d_pulldown(load=0)
{ff('c3', 'dp3', 'dwrap', 'rc3', 1)}
{ff('c2', 'dp2', 'dwrap', 'rc2', 0)}
{ff('c1', 'dp1', 'dwrap', 'rc1', 1)}
{ff('c0', 'dp0', 'dwrap', 'rc0', 0)}
ar [rc3 rc2 rc1 rc0] [r3 r2 r1 r0] dac_r
.model dac_r dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
bratio ratio 0 v = max(8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0), 4)
* one d_osc cycle a divider cycle: f_ck(vctrl) / r, in units of 100 MHz (the table below is the identity from
* 100 MHz up; 10 MHz at 0 only keeps the start-up evaluation positive)
bfc fctl 0 v = max(pwl(v(vctrl), {table}) / v(ratio), 1)
aosc fctl dwrap osc_div
* duty 0.75: fdiv low for a quarter of a cycle, one ck period at the ratio of 4 that P = 0 gives before the first
* word is retimed (the transistor divider's is low one ck period a cycle). The detector's rck replica recharges
* while fdiv is low: at 0.9 (0.27 ns low at 4) it never recharged at ss_hot and the retime flops never clocked.
* In state (1,0) rck needs fdiv high longer than tau2: 3.6 ns at the least ratio in use, 7
.model osc_div d_osc(cntl_array=[0 1 10] freq_array=[1e7 1e8 1e9] duty_cycle=0.75 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
* fdiv: the divider's measured delay from the ck edge that starts a cycle
afd dwrap dfd dly_fd
.model dly_fd d_buffer(rise_delay={f['t_fdiv']:.4e} fall_delay={f['t_fdiv']:.4e})
afo [dfd] [fdiv] dac_s
.model dac_s dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12)
cfd fdiv 0 20f
.options method=trap xtrtol={SETTLE_TRTOL}
.tran {SETTLE_TMAX:.4e} {t_stop:.4e} 0 {SETTLE_TMAX:.4e}
.control
set num_threads=1
set filetype=binary
save v(ref) v(fdiv) v(ratio) v(mclk) v(rck) v(vcp) v(vctrl) v(w3) v(w2) v(w1) v(w0) v(up) v(dn)
+ v(xlpf.c1) v(xcp.vcpf) v(xcp.vdum) v(xcp.vrep) v(xcp.vz) v(xcp.vpg) v(xcp.hg) v(xcp.hz) i(vdd)
run
write {raw}
.endc
.end
"""


def long_side(sel):
    """The sign of the skew state's lock offset e = t_div - t_ref (+1 in (0,1), the divider behind; -1 in (1,0)).
    The bench's 0.5 ns offsets move e by -sign PHASE0 and -sign STEP_S, toward e = 0: the re-arm bound lies
    past the lock point on the other side (the later reset releases closer to the next edge there)."""
    return 1.0 if tuple(sel) == (0, 1) else -1.0


def placed_edges(early, first_after, lock_off, sel, t_stop=T_STOP):
    """The settling run's reference: the preset's edges `early`, then edges placed so that the divider's first
    edge after the release (first_after) stands PHASE0 from its lock offset on the long side, stepped by STEP_S
    toward the long side from T_STEP on. Returns (edges, the release's reference edge)."""
    s = long_side(sel)
    r_rel = first_after - lock_off + s * PHASE0
    t0 = r_rel % T_REF
    t0 += 0.0 if t0 > 0.2e-9 else T_REF
    edges = list(early)
    while t0 < t_stop:
        if t0 > early[-1] + 0.55 * T_REF:
            edges.append(t0 + (s * STEP_S if t0 >= T_STEP else 0.0))
        t0 += T_REF
    return edges, r_rel


def settling_run(run_dir, header_text, cells_path, vdd, chan, f, lock_off):
    """The settling run from the start, released with the divider PHASE0 from lock_off (the lock offset read
    from the pump sweep's curve) on the skew state's long side."""
    compile_rtl(run_dir, "mash_cosim", ["rtl/mash_cosim.sv", "rtl/mash111.sv"], chan.frac, "mash.vvp")
    # pass 1: the preset alone, for the divider's edges. Both passes run the same reference until the preset's
    # last cycle (its falling edges clock the MASH, whose first clock sets the reset word 10 that the retime
    # flops pass to the divider; before it the divider runs at 4), so nothing differs before the release
    early = [0.5e-9 + k * T_REF for k in range(int((T_PRESET - 0.6 * T_REF - 0.5e-9) / T_REF) + 1)]
    deck = run_dir / "settle_pre.sp"
    deck.write_text(settle_deck(run_dir, header_text, cells_path, vdd, chan, f, early, T_PRESET + 1.2 * T_REF,
                                "settle_pre.raw"))
    run_ngspice(deck)
    pre = read_raw(run_dir / "settle_pre.raw")
    e = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    e = e[e > T_PRESET - 60e-9]
    if e.size < 4:
        raise BenchError(f"settling run: the divider gave {e.size} edges in the preset's last 60 ns")
    period = float(np.mean(np.diff(e)))
    # the divider's first edge after the release: from the first pass if it got there, else one period on
    later = e[e > T_PRESET + 0.2e-9]
    first_after = later[0] if later.size else e[-1] + period * np.ceil((T_PRESET + 0.2e-9 - e[-1]) / period)
    edges, r_rel = placed_edges(early, first_after, lock_off, f["sel"])
    # the detector clear before the release's pair: the divider's edges of the first pass hold until then
    e_all = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    edges = pfd_clear(edges, e_all, min(r_rel, first_after) - 0.05e-9, early[0], T_PRESET)
    # pass 2: the whole settling run
    deck = run_dir / "settle.sp"
    deck.write_text(settle_deck(run_dir, header_text, cells_path, vdd, chan, f, edges, T_STOP, "settle.raw"))
    run_ngspice(deck)
    return measure_settle(read_raw(run_dir / "settle.raw"), f, vdd, lock_off)


def lo_edges(t, fdiv, ratio, vdd):
    """The LO's cycle count at each divider edge: (edge times, cumulative ck cycles). Cycle k from fdiv edge k
    to k + 1 holds r_k ck cycles, r_k read from the ratio register just after edge k."""
    e = crossings(t, fdiv, vdd / 2)
    r = np.rint(np.interp(e + 0.1e-9, t, ratio)).astype(int)
    return e, np.concatenate(([0], np.cumsum(r[:-1])))


def step_edge(refs, t_from=T_PRESET + T_REF):
    """The reference's step edge: the first edge after t_from whose period differs from T_REF by more than half
    of STEP_S (the step's sign is the skew state's, long_side)."""
    refs = np.asarray(refs)
    k = np.nonzero((refs[1:] > t_from) & (np.abs(np.diff(refs) - T_REF) > STEP_S / 2))[0]
    if k.size == 0:
        raise BenchError("settling run: no step in the reference's edges")
    return float(refs[k[0] + 1])


def phase_step_response(raw, vdd, before=0.5e-6):
    """The settling run's phase error against time around the reference's phase step (the model's comparison,
    model_agreement). At each reference rising edge t_k the LO's phase there against the reference's:
        eps_k = phi_LO(t_k) / f_LO - k T_ref      (s),
    phi_LO in LO cycles, counted exactly at the divider's edges (lo_edges) and interpolated between them, f_LO the
    LO's frequency over `before` ahead of the step (least squares), k the reference cycle's index; less its mean
    over that window. A step of +STEP_S at the reference (its edges come later) reads +STEP_S at once (the LO has
    not moved yet) and returns to 0 as the loop follows; the MASH's quantisation, which moves the divider's edges
    by up to 1.38 ns, does not enter (the LO's own phase only carries it through the loop's filter).
    Returns (t_k - t_step, eps_k) in s for the reference edges from `before` ahead of the step edge t_step
    (step_edge) to the run's end."""
    t = raw["time"]
    de, cyc = lo_edges(t, raw["v(fdiv)"], raw["v(ratio)"], vdd)
    ref = crossings(t, raw["v(ref)"], vdd / 2)
    t_step = step_edge(ref)
    ref = ref[(ref >= t_step - before) & (ref <= de[-1])]
    pre = (de >= t_step - before) & (de <= t_step)
    if ref.size < 20 or np.count_nonzero(pre) < 10:
        raise BenchError("settling run: too few edges around the phase step")
    k = np.rint((ref - ref[0]) / T_REF)
    phi = np.interp(ref, de, cyc)
    before_step = ref < t_step
    f_lo = np.polyfit(k[before_step] * T_REF, phi[before_step], 1)[0]   # least squares, as model/step.py
    eps = phi / f_lo - k * T_REF
    eps -= np.mean(eps[before_step])
    return ref - t_step, eps


def settling_step_response(run_dir, vdd):
    """phase_step_response of the settling run that a loop bench run left in run_dir (settle.raw)."""
    return phase_step_response(read_raw(Path(run_dir) / "settle.raw"), vdd)


def measure_settle(raw, f, vdd, lock_est):
    """Figures of the settling run; lock_est centres the pairing of reference and divider edges."""
    t = raw["time"]
    f_lo = f["f_target"] / 2
    de, cyc = lo_edges(t, raw["v(fdiv)"], raw["v(ratio)"], vdd)
    if de.size < 100 or t[-1] < T_STOP * 0.999:
        raise BenchError(f"settling run: the divider did not run to the end ({de.size} edges, last time {t[-1]:.3e})")

    def err_over(a, b):
        i = np.nonzero((de >= a) & (de <= b))[0]
        return ((cyc[i[-1]] - cyc[i[0]]) / (de[i[-1]] - de[i[0]]) / f_lo - 1) * 1e6

    fig = {"start_error_ppm": err_over(T_PRESET - 40e-9, T_PRESET),
           "freq_error_ppm": abs(err_over(T_STOP - WINDOW, T_STOP))}
    # lock and settling times over 200 ns windows (100 ns windows carry about 20 ppm of the MASH's filtered
    # phase noise at their ends); the step's peak over 100 ns windows
    mids, errs = windows(de, cyc, T_PRESET, T_STEP, f_lo, width=200e-9)
    fig["lock_time_us"] = (settled_after(mids, errs, width=200e-9) - T_PRESET) * 1e6
    mids, errs = windows(de, cyc, T_STEP, T_STOP, f_lo, width=200e-9)
    fig["step_settle_us"] = (settled_after(mids, errs, width=200e-9) - T_STEP) * 1e6
    mids, errs = windows(de, cyc, T_STEP, T_STOP, f_lo)
    fig["step_peak_ppm"] = float(np.max(np.abs(errs)))
    # the phase error's response to the step (phase_step_response): its first value and its largest swing past 0
    ts, eps = phase_step_response(raw, vdd)
    after = ts > 0
    s = long_side(f["sel"])
    fig["step_phase_first_ns"] = float(eps[after][0]) * 1e9
    fig["step_phase_overshoot_ns"] = float(-np.min(s * eps[after])) * 1e9
    # the divider edge behind the reference: at the release (the start's phase error) and in lock
    half = vdd / 2
    ref = crossings(t, raw["v(ref)"], half)
    div = crossings(t, raw["v(fdiv)"], half)

    def offsets(a, b):
        r = ref[(ref >= a) & (ref < b)]
        out = []
        for x in r:
            d = div[(div > x + lock_est - T_REF / 2) & (div <= x + lock_est + T_REF / 2)]
            if d.size:
                out.append(d[np.argmin(np.abs(d - x - lock_est))] - x)
        return np.array(out)

    lock_off = float(np.mean(offsets(T_STEP - 1e-6, T_STEP)))
    fig["lock_offset_ns"] = lock_off * 1e9
    fig["start_phase_ns"] = float(offsets(T_PRESET, T_PRESET + 1.5 * T_REF)[0] - lock_off) * 1e9
    after = t >= T_PRESET + 200e-9
    fig["vcp_min_v"] = float(raw["v(vcp)"][after].min())
    fig["vcp_max_v"] = float(raw["v(vcp)"][after].max())
    # retime margins: each rck rising edge against the nearest word change before (setup) and after (hold)
    rck = crossings(t, raw["v(rck)"], half)
    changes = np.sort(np.concatenate([np.concatenate([crossings(t, raw[f"v(w{k})"], half, r) for r in (True, False)])
                                      for k in range(4)]))
    setup, hold = [], []
    for x in rck[rck > T_PRESET + 200e-9]:
        before, later = changes[changes <= x], changes[changes > x]
        if before.size:
            setup.append(x - before[-1])
        if later.size:
            hold.append(later[0] - x)
    if not setup or not hold:
        raise BenchError(f"settling run: {rck.size} rck edges, {changes.size} word changes: the retime flops never clocked")
    fig["retime_setup_ns"] = min(setup) * 1e9
    fig["retime_hold_ns"] = min(hold) * 1e9
    fig.update(detector_margins(t, raw["v(ref)"], raw["v(fdiv)"], raw["v(up)"], raw["v(dn)"], vdd, lock_est,
                                T_PRESET + 2 * T_REF, t[-1] - T_REF))
    # the state handed to the transistor run: node voltages averaged over the last reference cycle
    last = t >= T_STOP - T_REF
    state = {n: float(np.trapezoid(raw[f"v({n})"][last], t[last]) / (t[last][-1] - t[last][0]))
             for n in ("xlpf.c1", "vcp", "vctrl", "xcp.vcpf", "xcp.vdum", "xcp.vrep", "xcp.vz", "xcp.vpg", "xcp.hg",
                       "xcp.hz")}
    return fig, state, lock_off, (raw, de, cyc, f_lo)


def detector_margins(t, ref, fdiv, up, dn, vdd, lock_est, a, b, fired=0.6e-9):
    """Re-arm and lost edges of the detector in a run, from its ports. Every input edge in [a, b] must set its
    flop (up rises within `fired` after a reference edge, dn after a divider edge): an edge that does not is
    lost. Re-arm: for each reference edge and its divider edge (the one nearest lock_est after it), from the
    moment both up and dn have fallen after the later of the two to the next edge of either input, least over
    the run (negative: the next edge came while the detector was still resetting)."""
    half = vdd / 2
    refs, divs = crossings(t, ref, half), crossings(t, fdiv, half)
    ups, dns = crossings(t, up, half), crossings(t, dn, half)
    clear = crossings(t, np.maximum(up, dn), half, False)
    lost = sum(int(not np.any((q > x) & (q <= x + fired)))
               for edges, q in ((refs, ups), (divs, dns)) for x in edges[(edges >= a) & (edges <= b)])
    margins = []
    for x in refs[(refs >= a) & (refs <= b)]:
        d = divs[(divs > x + lock_est - T_REF / 2) & (divs <= x + lock_est + T_REF / 2)]
        if not d.size:
            continue
        d = d[np.argmin(np.abs(d - x - lock_est))]
        later = max(x, d)
        c = clear[clear > later]
        nxt = np.concatenate([refs[refs > x], divs[divs > d]])
        if c.size and nxt.size:
            margins.append(nxt.min() - c[0])
    if not margins:
        raise BenchError("no detector cycle with both inputs' edges to read re-arm from")
    return {"rearm_margin_ns": min(margins) * 1e9, "lost_edges": lost}


# ------------------------------------------------------------------------- 1b. the model's comparison ---------
# model_agreement: the edge-by-edge model (model/step.py) on blocks measured in this bench run, at this corner,
# against the settling run's response to the same 0.5 ns reference step. The settling run's own blocks are the
# corner's bias, detector, pump, filter and retime transistors and the behavioural oscillator and divider of the
# fit; the model gets the same: the fit's curves, divider delay and varactor capacitance (model.step.with_fit, the
# oscillator as the settling deck's own table), bias_beta's operating point and the filter's network by
# benches/model.py's measurements (measure_bias, measure_filter), and the pump's charge curve in the run's own skew
# state, at its own pump code, with vcp held at the lock level, over the phase errors the MASH moves the lock point
# through (pump_sweep).
#
SWEEP_STEP = 0.25e-9       # the pump sweep's phase errors (benches/model.py's E_STEP): 0 (tau1 and tau2) to
SWEEP_MAX = 3.5e-9         # SWEEP_MAX in the skew's direction: the lock point (1.6 to 2.3 ns over the corners) and
                           # most of the MASH's 1.38 ns beyond it; further, a cycle's pulses reach the next
                           # reference edge (the model continues the curve along its outer 1 ns)
SWEEP_LEAD = 1             # cycles at the first e, not read (the first after the operating point)
SWEEP_PULSE_END = 3.3e-9   # a cycle's pulses end within this of its later edge (benches/model.py's PULSE_END)


def sweep_errors(sel):
    """The pump sweep's phase errors in skew state `sel`, in its direction (the divider lags in (0,1), leads in
    (1,0)): 0 to SWEEP_MAX, SWEEP_STEP apart; and the cycles' errors, SWEEP_LEAD lead-in cycles first."""
    s = 1.0 if tuple(sel) == (0, 1) else -1.0
    pts = [round(s * k * SWEEP_STEP / 1e-12) * 1e-12 for k in range(int(round(SWEEP_MAX / SWEEP_STEP)) + 1)]
    return pts, [pts[0]] * SWEEP_LEAD + pts


def pump_sweep_deck(header_text, cells_path, vdd, f, v_hold, seq, t0, raw, vcp_pwl=None):
    """Bias, detector and pump (cells as in the settling run, its pump code and skew state held throughout), vcp held
    at v_hold by a source through vmeas (the pump's charge, positive into vcp), or following `vcp_pwl` (time-value
    pairs) with vdum's tie at v_hold. The reference as the settling run's
    (50 % duty, 20 ps edges); the divider's edge at t_ref + e_k in cycle k, shaped as the settling run's fdiv (d_osc at
    duty 0.9: low for the last tenth of a cycle before its rising edge, 20 ps edges). The replica held at its lock
    point (benches/lib/model_pump.sp's method): vpg at the value the first operating point gives it with both
    sources steered to the replica node, vdum on vcp."""
    sel_r, sel_d = f["sel"]
    c = bits(f["icp"], 7)
    n = len(seq)
    refs = [t0 + k * T_REF for k in range(n + 1)]
    ref = ref_pwl(vdd, refs, refs[-1] + 0.1e-9)
    rises = [t0 + k * T_REF + e for k, e in enumerate(seq)]
    pts = [(0.0, 0.0)]
    for k, x in enumerate(rises):
        fall = (rises[k + 1] if k + 1 < n else x + T_REF) - 0.1 * T_REF
        pts += [(x, 0.0), (x + 20e-12, vdd), (fall, vdd), (fall + 20e-12, 0.0)]
    div = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    t_stop = t0 + n * T_REF + 1e-9
    lv = lambda x: f"{{vdd*{x}}}"  # noqa: E731
    vcp = f"vvcp vcp 0 {v_hold:.5f}" if vcp_pwl is None else f"vvcp vcp 0 pwl({vcp_pwl})"
    return f"""* lo_synth loop bench, pump sweep: skew ({sel_r},{sel_d}), code {f['icp']}, vcp held at {v_hold:.4f} V
{header_text}
.include {cells_path}
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vref ref 0 pwl({ref})
vdiv fdiv 0 pwl({div})
vselr sel_r 0 {lv(sel_r)}
vseld sel_d 0 {lv(sel_d)}
vhold hold 0 0
{''.join(f'vi{6 - k} icp{6 - k} 0 {lv(v)}' + chr(10) for k, v in enumerate(c))}
xbias vdd vss en nbias pbias ncas pcas vlo vmid vhi bias_beta
xpfd ref fdiv sel_r sel_d vdd vss up upb dn dnb mclk rck pfd_sr
cmclk mclk 0 10f       $ the MASH's clock pin and wire
crck rck 0 30f         $ the four retime flops
xcp up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold nbias pbias ncas pcas vdd vss vcpx cp
vmeas vcpx vcp 0
{vcp}
vpgfix xcp.vpg vpgs 0
rpgfix vpgs 0 1e15     $ open for the first operating point, then a short
vdums dums 0 {v_hold:.5f}
rdumfix xcp.vdum dums 1e15
* the replica amplifier's loop has a second, railed operating point (vpg at vdd, the up source off: the ss_hot
* sweep's first run found it); start it balanced, as the whole deck does (benches/lib/loop_nodeset.py)
.nodeset v(nbias)=0.5 v(pbias)={vdd - 0.7:.3f} v(xbias.x)=0 v(xcp.vdum)={v_hold:.4f} v(xcp.vo)={v_hold:.4f}
+ v(xcp.vcpf)={v_hold:.4f} v(xcp.vrep)={v_hold:.4f} v(xcp.vz)={v_hold:.4f} v(xcp.vpg)={vdd - 0.45:.3f}
+ v(xcp.hg)={vdd - 0.45:.3f} v(xcp.hz)={vdd - 0.45:.3f}
* the operating point is taken with both detector flops held cleared (latch nodes tied to vdd through rclr,
* rcld): left free it can find them at a mid-level solution (q 0.55 V, up and dn high), which rails vpg
rclr xpfd.r_net1 vdd 1e15
rcld xpfd.d_net1 vdd 1e15
.nodeset v(xpfd.r_net1)={vdd:.3f} v(xpfd.d_net1)={vdd:.3f} v(xpfd.qr)=0 v(xpfd.qd)=0 v(up)=0 v(dn)=0
.options method=trap
.control
set num_threads=1
set filetype=binary
alter rclr r=1
alter rcld r=1
op
let vpg0 = v(xcp.vpg)
echo "vpg_lock = $&vpg0"
alter rclr r=1e15
alter rcld r=1e15
alter rpgfix r=1e-3
alter rdumfix r=1e-3
alter vpgfix dc=$&vpg0
tran 20p {t_stop:.4e} 0 20p
write {raw} v(ref) v(fdiv) v(up) v(dn) v(mclk) v(rck) i(vmeas)
.endc
.end
"""


def pump_sweep(run_dir, header_text, cells_path, vdd, f, v_hold):
    """The pump's charge per reference period against the phase error e = t_div - t_ref in the run's skew state
    (sweep_errors, one cycle each), and the detector's figures in that state: tau1 (the width of the pulse whose flop
    resets after tau1) and tau2 (the other's width less tau1) at e = 0, reference falling edge to mclk, fdiv to rck.
    A cycle counts when each flop fired once in it within 0.6 ns of its input's edge, neither carried over."""
    pts, seq = sweep_errors(f["sel"])
    t0 = 4e-9
    deck = run_dir / "loop_pump.sp"
    deck.write_text(pump_sweep_deck(header_text, cells_path, vdd, f, v_hold, seq, t0, "loop_pump.raw"))
    run_ngspice(deck)
    m = re.findall(r"(?m)^vpg_lock = (\S+)", (run_dir / "loop_pump.log").read_text(errors="replace"))
    if not m or not 0.1 < float(m[-1]) < vdd - 0.1:
        raise BenchError(f"pump sweep: the replica's operating point put vpg at {m[-1] if m else 'nothing'} V "
                         "(railed: the up source off)")
    raw = read_raw(run_dir / "loop_pump.raw")
    t, i = raw["time"], raw["i(vmeas)"]
    half = vdd / 2
    starts = [t0 + k * T_REF + min(0.0, e) for k, e in enumerate(seq)]
    ends = [t0 + k * T_REF + max(0.0, e) + SWEEP_PULSE_END for k, e in enumerate(seq)]
    bounds = ([starts[0] - 0.5e-9] + [(ends[k] + starts[k + 1]) / 2 for k in range(len(seq) - 1)]
              + [min(ends[-1] + 0.3e-9, t0 + len(seq) * T_REF - 0.05e-9, t[-1])])

    def integral(y):
        return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))

    cq, cu, cd = integral(i), integral(raw["v(up)"]) / vdd, integral(raw["v(dn)"]) / vdd
    ur, dr = crossings(t, raw["v(up)"], half), crossings(t, raw["v(dn)"], half)
    at = lambda c, x: float(np.interp(x, t, c))  # noqa: E731
    curve, width = [], {}
    for k in range(SWEEP_LEAD, len(seq)):
        e, a, b = seq[k], bounds[k], bounds[k + 1]
        tr = t0 + k * T_REF
        fired = (np.sum((ur > tr) & (ur <= tr + 0.6e-9)) == 1 and np.sum((dr > tr + e) & (dr <= tr + e + 0.6e-9)) == 1
                 and np.sum((ur > a) & (ur <= b)) == 1 and np.sum((dr > a) & (dr <= b)) == 1)
        idle = max(np.interp(a, t, raw["v(up)"]), np.interp(a, t, raw["v(dn)"])) < half
        if fired and idle:
            curve.append([e, at(cq, b) - at(cq, a)])
            width[e] = (at(cu, b) - at(cu, a), at(cd, b) - at(cd, a))
    if len(curve) < 6 or 0.0 not in width:
        raise BenchError(f"pump sweep: {len(curve)} of {len(pts)} phase errors read"
                         + ("" if 0.0 in width else ", none at e = 0"))
    q = np.array([c[1] for c in curve])
    if np.all(q > 0) or np.all(q < 0):
        raise BenchError(f"pump sweep: the charge keeps its sign over the sweep ({q.min() * 1e15:+.0f} to "
                         f"{q.max() * 1e15:+.0f} fC): no lock point")
    w_up, w_dn = width[0.0]
    # at e = 0 the flop whose select is 0 resets after tau1, the other after tau1 + tau2
    tau1, tau_long = (w_up, w_dn) if tuple(f["sel"]) == (0, 1) else (w_dn, w_up)
    rf = crossings(t, raw["v(ref)"], half, rising=False)
    mc = crossings(t, raw["v(mclk)"], half)
    dv = crossings(t, raw["v(fdiv)"], half)
    rk = crossings(t, raw["v(rck)"], half)
    lim = t[-1] - 1e-9
    d_m = [mc[mc > x][0] - x for x in rf if t0 + T_REF < x < lim and (mc > x).any()]
    d_r = [rk[rk > x][0] - x for x in dv if t0 + T_REF < x < lim and (rk > x).any()]
    if not d_m or not d_r:
        raise BenchError("pump sweep: no mclk or rck edge after the reference's and divider's edges")
    return dict(curve=curve, tau1=tau1, tau2=tau_long - tau1, t_mclk=float(np.median(d_m)),
                t_rck=float(np.median(d_r)), lost=len(pts) - len(curve))


def behavioural_curve(f, vdd):
    """The settling run's behavioural oscillator: f_osc at the fit's levels, linear between them and continued
    linearly to 0 and vdd (the loop stays inside the window). Returns (vctrl levels, f_osc in Hz)."""
    vt, fb = list(f["vt"]), [float(x) for x in f["f_band"]]
    k_lo, k_hi = (fb[1] - fb[0]) / (vt[1] - vt[0]), (fb[-1] - fb[-2]) / (vt[-1] - vt[-2])
    return [0.0] + vt + [vdd], [fb[0] - k_lo * vt[0]] + fb + [fb[-1] + k_hi * (vdd - vt[-1])]


def corner_temp(header_text):
    """The corner's temperature: SIGNOFF_TEMP, else the header's .temp (by hand); neither stops the bench."""
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        m = re.search(r"(?im)^\.temp\s+(\S+)", header_text)
        if not m:
            raise BenchError("no temperature: SIGNOFF_TEMP unset and the header has no .temp")
        temp = m.group(1)
    return float(temp)


def loop_blocks(run_dir, header_path, cells_path, corner, vdd, f, v_hold, log=print):
    """The model's blocks of this run (model/blocks.py's schema): the settling run's transistor blocks measured at
    this corner and its behavioural ones as fitted. Returns (blocks, figures, minutes a step)."""
    from benches import model as mb
    from model.blocks import Bias, Blocks, Detector, Dividers, Filter, Noise, Oscillator, Pump
    from model.step import with_fit
    mins = {}

    def step(name, fn, *a):
        w0 = time.time()
        r = fn(*a)
        mins[name] = (time.time() - w0) / 60
        log(f"loop model blocks: {name} in {mins[name]:.2f} min")
        return r

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    header_path = Path(header_path).resolve()          # the decks run in the run folder
    header_text = header_path.read_text()
    bias = step("bias", mb.measure_bias, run_dir, header_path, cells_path, vdd)
    sw = step("pump_sweep", pump_sweep, run_dir, header_text, cells_path, vdd, f, v_hold)
    filt = step("filter", mb.measure_filter, run_dir, header_path, cells_path, vdd, f["c_vctrl"])
    st = f"{f['sel'][0]}{f['sel'][1]}"
    w_lo, w_hi = f["window"]
    points = [[b, v, float(x)] for b, fs in sorted(f["tried"].items()) if b != f["band"]
              for v, x in zip(f["levels"], fs)]
    blocks = Blocks(
        corner=corner,
        bias=Bias(i_unit=bias["i_unit"], vlo=bias["vlo"], vmid=bias["vmid"], vhi=bias["vhi"], vdd=vdd,
                  temp=corner_temp(header_text)),
        osc=Oscillator(points=points, c_var=[], vctrl_min=w_lo, vctrl_max=w_hi),
        div=Dividers(t_div2=0.0, t_cml2cmos=0.0, t_mmd={}),
        pfd=Detector(tau1=sw["tau1"], tau2=sw["tau2"], t_mclk={st: sw["t_mclk"]}, t_rck={st: sw["t_rck"]}),
        pump=Pump(code=f["icp"], i_unit=bias["i_unit"], vcp=v_hold, curve={st: sw["curve"]}),
        filt=Filter(r1=filt["r1"], c1=filt["c1"], c2=filt["c2"], r3=filt["r3"], c3=filt["c3"], c_var=filt["c_var"],
                    replica=filt["replica"]),
        noise=Noise(osc_phase=[], pump_current={}, ref_jitter=[], div_jitter=[]),
        runs={"generator": f"benches/loop.py at corner {corner}: the settling run's blocks for model_agreement",
              "bias": "benches/model.py measure_bias (benches/lib/model_bias.sp)",
              "osc.points, div, filt.c_var": "the loop bench's fit (benches/lib/chain_fit.py), model.step.with_fit",
              "pfd, pump": f"benches/loop.py pump_sweep (loop_pump.sp): state {st}, code {f['icp']}, vcp held at "
                           f"{v_hold:.4f} V, the replica held at its lock point, e "
                           f"{sw['curve'][0][0] * 1e9:+.2f}..{sw['curve'][-1][0] * 1e9:+.2f} ns",
              "filt": "benches/model.py measure_filter (benches/lib/model_filter.sp)"})
    # the oscillator as the settling deck's table (linear in f between the fit's levels), sampled every 5 mV
    cv, fv = behavioural_curve(f, vdd)
    vv = np.linspace(0.0, vdd, int(round(vdd / 0.005)) + 1)
    blocks = with_fit(blocks, f["band"], vv, np.interp(vv, cv, fv), t_fdiv=f["t_fdiv"], c_vctrl=f["c_vctrl"])
    blocks.save(run_dir / "loop_blocks.json")
    fig = dict(model_tau1_ns=sw["tau1"] * 1e9, model_tau2_ns=sw["tau2"] * 1e9, model_i_unit_ua=bias["i_unit"] * 1e6,
               model_r1_kohm=filt["r1"] / 1e3, model_c1_pf=filt["c1"] * 1e12, model_c2_pf=filt["c2"] * 1e12,
               model_filter_fit_pct=filt["fit_err"] * 100, model_sweep_lost=sw["lost"],
               model_pump_gain_ua=float(np.polyfit([c[0] for c in sw["curve"]], [c[1] for c in sw["curve"]], 1)[0])
               * 1e6)
    return blocks, fig, mins


def words_before_step(raw, chan, vdd):
    """(words, t_edge): the MASH words the settling run presented before its step edge (mclk rising edges after
    the MASH left reset at T_PRESET, before the reference's stepped edge, step_edge),
    checked word by word against the model's MASH twin (model/mash111.py); and that step edge's time."""
    from model.mash111 import mash_words
    t = raw["time"]
    half = vdd / 2
    mclk = crossings(t, raw["v(mclk)"], half)
    mclk = mclk[mclk > T_PRESET + 50e-12]
    ref = crossings(t, raw["v(ref)"], half)
    t_edge = step_edge(ref)
    mclk = mclk[mclk < t_edge]
    got = np.array([sum(int(np.interp(x + 1e-9, t, raw[f"v(w{k})"]) > half) << k for k in range(4)) for x in mclk])
    bad = np.nonzero(got != mash_words(chan.frac, mclk.size))[0]
    if mclk.size < 100 or bad.size:
        raise BenchError(f"settling run: {mclk.size} MASH words before the step, {bad.size} of them not the model's "
                         f"sequence (first at word {bad[0] if bad.size else '-'})")
    return int(mclk.size), t_edge


def model_comparison(run_dir, raw, chan, vdd, f, blocks, log=print, name="step_response"):
    """step_error_pct: the model's response (model/step.py model_agreement) on the same band, pump code, skew and
    MASH words as the settling run, against the settling run's (phase_step_response), both timed from the step
    edge. Writes NAME.csv (both responses) in the run folder."""
    from model.step import model_agreement
    n_b, _ = words_before_step(raw, chan, vdd)
    tx, eps = phase_step_response(raw, vdd)
    s = long_side(f["sel"])
    pct, r = model_agreement(blocks, chan, f["band"], f["icp"], f["sel"], tx, eps, n_b, step=s * STEP_S)
    em = np.interp(tx, r["t"], r["eps"])
    np.savetxt(run_dir / f"{name}.csv", np.column_stack([tx * 1e6, eps * 1e9, em * 1e9]), fmt="%.6g",
               delimiter=",", header="t_after_step_edge_us,phase_error_ns (the settling run: phase_step_response),"
               "model_ns (model/step.py step_response on the bench's blocks)")
    after = tx > 0
    return dict(step_error_pct=pct, step_words_before=n_b, model_step_first_ns=float(r["eps"][r["t"] >= 0][0]) * 1e9,
                model_step_overshoot_ns=float(-np.min(s * r["eps"][r["t"] > 0])) * 1e9,
                step_peak_ns=float(np.max(np.abs(eps[after]))) * 1e9)


# ---------------------------------------------------------------------------------- 2. transistor run ---------

def whole_deck(run_dir, header_text, cells_path, vdd, chan, f, ref_edges, t_stop, raw, ppc, t_hold, ic=None,
               preset=0, save_extra=""):
    """The whole transistor deck: cells/lo_synth.sp as xsyn, the MASH through d_cosim, the coil, the mixer load.
    The pump holds and the MASH is reset until t_hold; `preset` (1 vlo, 2 vmid, 3 vhi, 0 none) ties the filter
    while held; `ic` gives node voltages for the operating point (.ic, released at t = 0)."""
    b = bits(f["band"], 5)
    c = bits(f["icp"], 7)
    sel_r, sel_d = f["sel"]
    lv = lambda x: f"{{vdd*{x}}}"  # noqa: E731
    tmax = whole_tmax(f, ppc)
    ic_line = (".ic " + " ".join(f"v({k})={v:.5f}" for k, v in ic.items())) if ic else ""
    return f"""* lo_synth loop bench, whole transistor deck: channel {chan.name}, band {f['band']}, pump code {f['icp']}, skew ({sel_r},{sel_d})
{header_text}
.include {cells_path}
.include {ROOT / 'cells/mmd.sp'}
.include {ROOT / 'cells/lo_synth.sp'}
.include {ROOT / 'rf/coil.sp'}
.include {ROOT / 'rf/mixer_load.sp'}
.include {ROOT / 'benches/lib/mash_cosim.sp'}
vdd vdd 0 {{vdd}}
vss vss 0 0
vref ref 0 pwl({ref_pwl(vdd, ref_edges, t_stop)})
{''.join(f'vb{4 - k} band{4 - k} 0 {lv(v)}' + chr(10) for k, v in enumerate(b))}
{''.join(f'vi{6 - k} icp{6 - k} 0 {lv(v)}' + chr(10) for k, v in enumerate(c))}
{release_lines(vdd, f["sel"], preset, t_hold)}
xmash mclk rst_n w3 w2 w1 w0 vdd vss mash_cosim
xsyn ref band4 band3 band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold sel_r sel_d
+ preset1 preset0 en w3 w2 w1 w0 vdd vss tank_p tank_n lo_p lo_n mclk fdiv vcp vctrl lo_synth
xcoil tank_p tank_n vdd coil
xmix lo_p lo_n mixer_load
* start-up: a 0.2 ns current kick into the tank, a 10 uA one into a latch of the divide-by-two (its balanced
* state is a solution of the symmetric netlist); the operating point from a legal logic state (RV4)
ikick tank_p tank_n pulse(0 1m 0.1n 10p 10p 0.2n 1)
{loop_nodeset.kicks("xsyn", vdd)}{loop_nodeset.nodeset("xsyn", vdd)}{loop_nodeset.mmd_ic("xsyn", vdd)}{ic_line}
* itl1: the operating point's Newton iterations (ngspice's 100 by default); at ff_cold with pump code 32 the deck's
* high-gain loops took more, and gmin and source stepping then failed (doc/failures.md)
.options method=trap xtrtol=50 itl1={OP_ITL1}
.tran {tmax:.4e} {t_stop:.4e} 0 {tmax:.4e}
.control
set num_threads=1
set filetype=binary
save v(lo_p) v(lo_n) v(ref) v(fdiv) v(mclk) v(vcp) v(vctrl) v(w3) v(w2) v(w1) v(w0) v(xsyn.rck)
+ v(xsyn.up) v(xsyn.dn) v(tank_p) v(tank_n) v(xsyn.ck) v(xsyn.p3) v(xsyn.p2) v(xsyn.p1) v(xsyn.p0)
+ v(xsyn.xlpf.c1) v(xsyn.xcp.vcpf) v(xsyn.xcp.vz) v(xsyn.xcp.vdum) i(vdd) {save_extra}
run
write {raw}
.endc
.end
"""


def whole_tmax(f, ppc):
    """The whole deck's time step cap: ppc points a cycle at the band's top, 3 % to spare."""
    return 1.0 / (ppc * f["f_band"].max() * 1.03)


def held_shift(f, ppc):
    """The vctrl step that makes up the whole deck's predicted step error at its cap (xtrtol 50: the deck runs at
    its cap), so that a deck started at the fit's lock point runs at the lock frequency."""
    e = (2 * np.pi * f["f_target"] * whole_tmax(f, ppc)) ** 2 / 12
    return (1.0 / (1.0 - f["trap_c_deck"] * e) - 1.0) * f["f_target"] / f["kvco"]


def held_against_fit(raw, f, a, b):
    """The whole deck's frequency over [a, b] while the pump holds, step-free from its own time points and the
    fit's c at the deck's step, against the fit's step-free curve at the deck's mean vctrl over the same cycles."""
    t = raw["time"]
    x = crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)
    x = x[(x >= a) & (x <= b)]
    if x.size < 10:
        raise BenchError(f"held deck: {x.size} tank cycles in {a * 1e9:.1f}..{b * 1e9:.1f} ns")
    f_raw = (x.size - 1) / (x[-1] - x[0])
    e = trap_error.step_term(t, x[0], x[-1], f_raw)
    f_held = trap_error.correct(f_raw, e, f["trap_c_deck"])
    m = (t >= x[0]) & (t <= x[-1])
    v = float(np.trapezoid(raw["v(vctrl)"][m], t[m]) / (t[m][-1] - t[m][0]))
    offset = (f_held / fit_curve(f, v) - 1) * 1e6
    return dict(held_fit_ppm=abs(offset), held_fit_offset_ppm=offset,
                held_step_ppm=trap_error.error_ppm(e, f["trap_c_deck"]), held_vctrl_v=v,
                held_f_error_ppm=(f_held / f["f_target"] - 1) * 1e6, held_own_ppm=(f_raw / f["f_target"] - 1) * 1e6)


def transistor_run(run_dir, header_text, cells_path, cells_text, vdd, chan, f, state, lock_off):
    compile_rtl(run_dir, "mash_cosim", ["rtl/mash_cosim.sv", "rtl/mash111.sv"], chan.frac, "mash.vvp")
    # the filter's and the pump's capacitor nodes, and the replica amplifier's output, as the settling run left
    # them; the filter's nodes moved together by the vctrl that makes up the step's predicted error at this
    # deck's cap, so that the run starts at the lock frequency
    dv = held_shift(f, PPC_B)
    ic = {"xsyn.xlpf.c1": state["xlpf.c1"] + dv, "vcp": state["vcp"] + dv, "vctrl": state["vctrl"] + dv,
          "xsyn.xcp.vcpf": state["xcp.vcpf"] + dv, "xsyn.xcp.vdum": state["xcp.vdum"] + dv,
          "xsyn.xcp.vrep": state["xcp.vrep"] + dv, "xsyn.xcp.vz": state["xcp.vz"] + dv,
          "xsyn.xcp.vpg": state["xcp.vpg"], "xsyn.xcp.hg": state["xcp.hg"], "xsyn.xcp.hz": state["xcp.hz"]}
    # pass 1: the oscillator and dividers start with the pump held and the MASH reset (ratio 10) to just past
    # T_HOLD_B, the soonest release, for the divider's edges in the hold. Both passes run the same reference until
    # the hold's last cycle (its falling edges clock the MASH, whose first clock sets the reset word that the
    # retime flops pass to the divider), so nothing differs before the release
    t_pre = T_HOLD_B + PRE_END
    early = [0.5e-9 + k * T_REF for k in range(int((T_HOLD_B - 0.6 * T_REF - 0.5e-9) / T_REF) + 1)]
    deck = run_dir / "trans_pre.sp"
    deck.write_text(whole_deck(run_dir, header_text, cells_path, vdd, chan, f, early, t_pre,
                               "trans_pre.raw", PPC_B, t_pre, ic))
    run_ngspice(deck)
    pre = read_raw(run_dir / "trans_pre.raw")
    e_all = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    period = float(np.diff(e_all)[-1]) if e_all.size > 1 else 0.0
    if abs(period * f["f_target"] / 20 - 1) > 0.01:
        raise BenchError(f"transistor run: the divider's last period in the first pass is {period * 1e9:.3f} ns, "
                         f"not 10 ck ({20e9 / f['f_target']:.3f} ns)")
    # the divider's edges past the first pass follow from that period (P holds 10 while the MASH is reset). The
    # counted pair (r1 and the divider's edge first_after) comes RELEASE_LEAD after the release, which follows
    # the pair: with a fixed release, (0,1)'s r1 (2.9 ns before its divider edge) fell inside the hold at ss_hot
    divs = np.concatenate([e_all, e_all[-1] + period * np.arange(1, 4)])
    ok = divs[(divs > T_HOLD_B + 0.2e-9) & (np.minimum(divs, divs - lock_off - STEP_S) >= T_HOLD_B + RELEASE_LEAD)]
    if ok.size == 0:
        raise BenchError(f"transistor run: no divider edge of the hold leaves room for the release ({divs * 1e9})")
    first_after = float(ok[0])
    # reference edges: the divider's edge first_after lagging its lock point by STEP_S for the first half, then
    # leading by STEP_S (a step of 2 STEP_S); the edges before the release keep the period
    r1 = first_after - lock_off - STEP_S
    t_rel = min(r1, first_after) - RELEASE_LEAD
    # the early reference, then the placed one (the step between them falls inside the hold)
    edges = early + [r1 - k * T_REF for k in range(4, 0, -1) if r1 - k * T_REF > early[-1] + 0.55 * T_REF]
    half = CYCLES_B // 2
    edges += [r1 + k * T_REF for k in range(half)] + [r1 + k * T_REF + 2 * STEP_S for k in range(half, CYCLES_B + 1)]
    t_stop = edges[-1] + 0.5 * T_REF
    # the detector clear before the counted pair: the hold's divider edges stand until then
    planned = len(edges)
    edges = pfd_clear(edges, divs[divs <= first_after + 1e-12], min(r1, first_after) - 0.05e-9, early[0], t_rel)
    # the whole deck's own frequency while the pump holds, in the fit's window after start-up, against the fit
    held = held_against_fit(pre, f, FIT_SETTLE, FIT_SETTLE + FIT_READ)
    late = held_against_fit(pre, f, 10e-9, T_HOLD_B)
    print(f"loop transistor run: held deck {held['held_fit_offset_ppm']:+.0f} ppm from its fit at "
          f"{held['held_vctrl_v']:.4f} V ({late['held_fit_offset_ppm']:+.0f} ppm over 10 ns to the release), "
          f"step errors {held['held_step_ppm']:+.0f} (deck) and {f['fit_step_ppm']:+.0f} ppm (fit)",
          file=sys.stderr, flush=True)
    deck = run_dir / "trans.sp"
    deck.write_text(whole_deck(run_dir, header_text, cells_path, vdd, chan, f, edges, t_stop, "trans.raw", PPC_B,
                               t_rel, ic))
    run_ngspice(deck)
    raw = read_raw(run_dir / "trans.raw")
    fig = measure_transistor(raw, f, vdd, lock_off, cells_text, r1, t_stop, first_after, t_rel)
    fig["transistor_release_ns"] = t_rel * 1e9
    fig["transistor_ic_shift_mv"] = dv * 1e3
    fig["transistor_hold_f_error_ppm"] = held.pop("held_own_ppm")      # its own cycles: the start against lock
    del held["held_f_error_ppm"]
    fig.update(held)
    fig["transistor_ref_edges_added"] = len(edges) - planned
    return fig


def measure_transistor(raw, f, vdd, lock_off, cells_text, r1, t_stop, first_after, t_rel):
    """Figures of the transistor run; r1 and first_after are the first counted cycle's edges, t_rel the release."""
    t = raw["time"]
    half_v = vdd / 2
    if t[-1] < t_stop * 0.999:
        raise BenchError(f"transistor run stopped at {t[-1]:.3e} s of {t_stop:.3e}")
    ref = crossings(t, raw["v(ref)"], half_v)
    div = crossings(t, raw["v(fdiv)"], half_v)
    ck = crossings(t, raw["v(xsyn.ck)"], half_v)
    ref = ref[ref > r1 - 0.1e-9]
    div_after = div[div > t_rel]
    if div_after.size < CYCLES_B - 1 or ck.size < 100:
        raise BenchError(f"transistor run: {div_after.size} divider edges and {ck.size} ck edges after the release")
    fig = {}
    # count errors: the period from fdiv edge k to k + 1 holds the P that stands just before edge k (the retime
    # flops change P just after each edge, so that P is the MASH word retimed after edge k - 1)
    p_at = [sum((int(np.interp(x - 20e-12, t, raw[f"v(xsyn.p{k})"]) > half_v) << k) for k in range(4))
            for x in div]
    errors, judged = 0, 0
    for k in range(len(div) - 1):
        if div[k] < t_rel:
            continue
        n = int(np.sum((ck > div[k] - 50e-12) & (ck <= div[k + 1] - 50e-12)))
        judged += 1
        errors += int(n != p_at[k])
    fig["count_errors"] = errors
    fig["periods_judged"] = judged
    # the MASH words reach the divider: the retimed word at each fdiv edge, against the word before it
    # pump correction: the filter's charge over each half against the phase error the detector saw
    # the charge the pump's output put on the network at vcp: the filter's capacitors, the varactors (their
    # fitted capacitance), and the pump's CF and CR through RF (CR's other plate is vz, which the replica keeps
    # on vcpf)
    c1 = cap_cmim("lpf", "xc1")
    c2 = cap_cmim("lpf", "xc2")
    c3 = cap_cmim("lpf", "xc3")
    cf = cap_cmim("cp", "xcf")
    cr = cap_cmim("cp", "xcr")

    def charge(x):
        v = {n: float(np.interp(x, t, raw[f"v({n})"]))
             for n in ("xsyn.xlpf.c1", "vcp", "vctrl", "xsyn.xcp.vcpf", "xsyn.xcp.vz")}
        return (c1 * v["xsyn.xlpf.c1"] + c2 * v["vcp"] + (c3 + f["c_vctrl"]) * v["vctrl"]
                + cf * v["xsyn.xcp.vcpf"] + cr * (v["xsyn.xcp.vcpf"] - v["xsyn.xcp.vz"]))

    refs = ref[:CYCLES_B + 1]
    # the phase error the detector saw: the release leaves it clear (pfd_clear), so it pairs the k-th reference
    # edge from r1 with the k-th divider edge from first_after. The MASH's first words after its reset (8, 8,
    # 11 at ss_hot) and the step move the divider's edge by up to 3.6 ns from the lock point, past half a
    # period, where the divider edge nearest the lock point is the wrong one
    paired = div[div > first_after - 0.2e-9][:CYCLES_B + 1]
    if paired.size < CYCLES_B or refs.size < CYCLES_B + 1:
        raise BenchError(f"transistor run: {paired.size} divider and {refs.size} reference edges after the release")
    phase = paired[:CYCLES_B] - refs[:-1] - lock_off
    # a cycle's charge is read from just before its earlier edge: in (1,0) the divider's edge and dn come up to
    # 3.6 ns before the reference's, and a bound at the reference's edge split dn's pulse between two cycles
    bounds = np.minimum(refs[:paired.size], paired) - 0.3e-9
    if bounds.size == CYCLES_B:
        bounds = np.append(bounds, refs[CYCLES_B] - 0.3e-9)
    h = CYCLES_B // 2
    # the divider lagging (phase > 0) needs a faster oscillator: vctrl up (Kvco > 0), charge into the filter.
    # Judged in each half whose phase error sums to 0.5 ns or more, and between the halves (a step of -2 STEP_S
    # in each cycle's phase, which holds whatever the whole deck's own lock point is)
    sense = np.sign(f["kvco"])
    sign_err, checks, q, ph = 0, 0, {}, {}
    for name, a, b in (("lag", 0, h), ("lead", h, CYCLES_B)):
        # from just before this half's first cycle to just before the next half's
        q[name] = charge(bounds[b]) - charge(bounds[a])
        ph[name] = float(np.nansum(phase[a:b]))
        fig[f"phase_{name}_ns"] = ph[name] * 1e9
        fig[f"charge_{name}_pc"] = q[name] * 1e12
        if abs(ph[name]) >= 0.5e-9:
            checks += 1
            sign_err += int(np.sign(q[name]) != np.sign(ph[name]) * sense)
    checks += 1
    sign_err += int(np.sign(q["lead"] - q["lag"]) != np.sign(ph["lead"] - ph["lag"]) * sense)
    fig["sign_errors"] = sign_err
    fig["sign_checks"] = checks
    # one half sits 0.5 ns on the skew state's short side (the sign check needs both signs): printed, no row
    dm = detector_margins(t, raw["v(ref)"], raw["v(fdiv)"], raw["v(xsyn.up)"], raw["v(xsyn.dn)"], vdd, lock_off,
                          refs[0] - 0.1e-9, refs[-1])
    fig["transistor_rearm_margin_ns"] = dm["rearm_margin_ns"]
    fig["transistor_lost_edges"] = dm["lost_edges"]
    win = t >= refs[0]
    fig["power_mw"] = float(np.trapezoid(-raw["i(vdd)"][win], t[win]) / (t[win][-1] - t[win][0]) * vdd * 1e3)
    # vctrl's components at 144 MHz and at twice the oscillator (RV11), over whole reference cycles in lock
    m = (t >= refs[0]) & (t <= refs[-1])
    tt, vc = t[m], raw["v(vctrl)"][m]
    tank = crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)
    tank = tank[(tank >= refs[0]) & (tank <= refs[-1])]
    f_osc = (tank.size - 1) / (tank[-1] - tank[0])

    def amp(fx):
        span = tt[-1] - tt[0]
        return float(2 * abs(np.trapezoid(vc * np.exp(-2j * np.pi * fx * tt), tt)) / span)

    fig["vctrl_144mhz_mv"] = amp(F_REF) * 1e3
    fig["vctrl_2fosc_mv"] = amp(2 * f_osc) * 1e3
    # the deck's own cycles, as its loop counts them: started at the fit's lock point plus held_shift, it runs at the
    # target with the step's error in it, so no correction here
    fig["transistor_f_error_ppm"] = (f_osc / f["f_target"] - 1) * 1e6      # over the ten cycles
    fig["transistors"] = loop_transistors()
    return fig


# --------------------------------------------------------------------------------------------- main ---------

def corner_inputs(run_dir, drawn=False):
    """The corner, vdd, header and cells of a run: signoff's, or by hand the tt header and the schematics, with the
    drawn blocks' extracted netlists as signoff simulates them (build/extracted/merged, `make layout`) where
    `drawn`."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        header_path = Path(header)
    else:
        if corner != "tt":
            raise BenchError("by hand only tt has a header; run other corners through signoff")
        header_path = run_dir / "header_tt.sp"
        header_path.write_text(TT_HEADER.format(m=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        cells_text = Path(netlist).read_text()
    else:
        parts = []
        for c in LOOP_CELLS:
            path = ROOT / "build/extracted/merged" / f"{c}.spice" if drawn and c in DRAWN_CELLS else ROOT / "cells" / f"{c}.sp"
            if not path.exists():
                raise BenchError(f"{path} missing: run `make layout`")
            parts.append(path.read_text())
        cells_text = "\n".join(parts) + f"\n.include {KIT_CELLS}\n"
    missing = [c for c in LOOP_CELLS if not re.search(rf"(?im)^\.subckt\s+{c}\s", cells_text)]
    if missing:
        raise BenchError(f"cells missing from the bench's netlist: {', '.join(missing)}")
    cells_path = run_dir / "loop_cells.spice"
    cells_path.write_text(cells_text)
    return corner, vdd, header_path, cells_path, cells_text


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", default=os.environ.get("LO_CHANNEL", "LK"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/work/loop"))
    args = ap.parse_args()
    chan = channel(args.channel)
    run_dir = Path(args.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    corner, vdd, header_path, cells_path, cells_text = corner_inputs(run_dir)
    header_text = header_path.read_text()
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    fig = {}
    t_start = w0 = time.time()
    f = fit(run_dir, header_path, cells_path, corner, vdd, chan, log=log)
    fig.update(band=f["band"], pump_code=f["icp"], start_vctrl_v=f["v_start"], vmid_error_ppm=f["vmid_err_ppm"],
               kvco_mhz_v=f["kvco"] / 1e6,
               vctrl_lock_fit_v=f["v_lock"], divider_delay_ps=f["t_fdiv"] * 1e12, c_vctrl_pf=f["c_vctrl"] * 1e12,
               trap_c=f["trap_c"], trap_c_deck=f["trap_c_deck"], fit_step_ppm=f["fit_step_ppm"])
    fig["fit_minutes"] = (time.time() - w0) / 60
    # the model's blocks first, one simulation at a time: the pump sweep's curve gives the lock offset that
    # places the release. A failed measurement is reported, the runs go on from LOCK_NS, and the bench then
    # exits non-zero with every other figure printed
    w0 = time.time()
    failed, blocks = None, None
    try:
        blocks, b_fig, b_min = loop_blocks(run_dir / "blocks", header_path, cells_path, corner, vdd, f, f["v_lock"], log)
        fig.update(b_fig)
        fig.update({f"model_{k}_minutes": v for k, v in b_min.items()})
        from model.step import lock_point
        lock_off = lock_point(blocks, f["sel"])
    except (BenchError, RuntimeError, ValueError, IndexError, KeyError, OSError) as exc:
        failed = f"the model's blocks failed: {exc}"
        log(f"loop bench: {failed}")
        lock_off = LOCK_NS.get(corner, 1.9) * 1e-9 * long_side(f["sel"])
    fig["sweep_lock_ns"] = lock_off * 1e9
    fig["model_minutes"] = (time.time() - w0) / 60
    w0 = time.time()
    s_fig, state, lock_off, (s_raw, _, _, _) = settling_run(run_dir, header_text, cells_path, vdd, chan, f, lock_off)
    fig.update(s_fig)
    fig["settle_minutes"] = (time.time() - w0) / 60
    log(f"loop settling run: {s_fig}")
    if blocks is not None:
        try:
            fig.update(model_comparison(run_dir, s_raw, chan, vdd, f, blocks, log=log))
        except (BenchError, RuntimeError, ValueError, IndexError, KeyError, OSError) as exc:
            failed = f"the model's comparison failed: {exc}"
            log(f"loop bench: {failed}")
    w0 = time.time()
    fig.update(transistor_run(run_dir, header_text, cells_path, cells_text, vdd, chan, f, state, lock_off))
    fig["transistor_minutes"] = (time.time() - w0) / 60
    fig["total_minutes"] = (time.time() - t_start) / 60
    fig["cpu_s"] = sum(os.times()[2:4])
    print(f"loop: corner {corner}, channel {chan.name}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if fig["held_fit_ppm"] > HELD_FIT_PPM:
        print(f"loop bench: the held whole deck reads {fig['held_fit_offset_ppm']:+.0f} ppm from its fit, both "
              f"step-free (at most {HELD_FIT_PPM})", file=sys.stderr)
    if not 300 <= abs(fig["start_error_ppm"]) <= 1000:
        print(f"loop bench: the run starts {fig['start_error_ppm']:+.0f} ppm off lock, outside 300 to 1000",
              file=sys.stderr)
    if failed:
        print(f"loop bench: FAILED: {failed}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, chain_fit.NoDivision, OSError, ValueError, IndexError, KeyError,
            subprocess.CalledProcessError) as exc:
        print(f"loop bench: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
