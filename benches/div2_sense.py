#!/usr/bin/env python3
"""div2_sense: sign-off bench of the divide-by-two's input sensitivity against the tank's swing at one corner
(design review, RV1).

Three parts, their ngspice runs one after another, one thread:

1. sensitivity (bias_beta, div2_cml with its loads as built: I into lo_buf and the mixer's input, Q into
   cml2cmos and ck's pin): the tank nodes are ideal sources at vdd (the coil's centre tap) with a differential
   sine of peak-to-peak swing A (in_p = vdd + A/4 sin, in_n = vdd - A/4 sin), at F_IN = 2.6 to 3.4 GHz. For each
   frequency the least A that divides is found by bisection between 0 and A_MAX in BISECT probes. A probe
   divides when, over the last N_JUDGE input cycles of its run, q_p - q_n, i_p - i_n and ck each give exactly
   one rising edge every two input cycles, at one phase of the input (spread within 5 % of the output period,
   so a ring running by itself near F_IN / 2 does not pass), and the I and Q outputs swing
   at least Q_MIN peak-to-peak differential. The 10 uA latch kick of the tuning chain starts every probe (the
   balanced state is a solution of the symmetric netlist). The least swing found is checked again at A_MAX
   (overdrive) and must divide there too.
   Figures: div2_min_swing_mv_<f> at each frequency and div2_min_swing_mv, their largest (differential
   peak-to-peak at the tank nodes).
2. tank (bias_beta, vco + coil, div2_cml and its loads, vctrl through the loop filter as the loop drives it):
   the oscillator's differential peak-to-peak swing, read over its last T_READ of T_OSC after a kick, in the
   bands of least swing: the lowest band under each tail setting (15: the last band without the MSB's tail
   segment, 31: the lowest) at both ends of the pump's window (0.30 V and vdd - 0.29 V).
   Figures: tank_swing_mv_b<band>_<lo|hi>, tank_min_swing_mv (their least) and
   div2_swing_margin_pct = 100 (tank_min_swing_mv / div2_min_swing_mv - 1), which RV1 asks to be 30 or more.
3. start-up gain (one .ac run pair, same chain, its DC operating point: the tank at rest, as at start-up):
   a 1 A differential AC current across the tank; the differential admittance Y = I / (v(tank_p) - v(tank_n))
   with the oscillator on (en = vdd) and off (en = 0: no tail current, the pair off). At the resonance of the
   run with the oscillator on (Im Y = 0), the tank's loss is G = Re(Y_off) (coil, varactors, bank, divider, bias
   resistors); the pair's gm and gds come from its operating point, and -Re(Y_on - Y_off) must equal
   gm/2 - gds/2 within 5 %. vco_startup_gain = (gm/2) / (G + gds/2) (cells/vco.sp's reading: the pair's own
   output conductance counts as loss), in the lowest band (31) at the window's two ends, the less of the two. Figure: vco_startup_gain (RV1 asks for 2.5 or
   more at ss_hot), vco_startup_gain_lo, _hi, vco_startup_f_ghz.

Prints `name = number` (only measured values) and exits non-zero if a run or a reading failed; a frequency at
which even A_MAX does not divide is a figure (div2_min_swing_mv = A_MAX, and div2_no_division = the count of such
frequencies), not a failed run. Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER
and SIGNOFF_VDD. DIV2_PART=sense|tank|gain runs one part alone while working.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib.chain_fit import run_ngspice  # noqa: E402
from benches.lib.spice_raw import read_raw, crossings  # noqa: E402

F_IN = (2.6e9, 2.8e9, 3.0e9, 3.2e9, 3.4e9)   # the divider's input range (lo_synth architecture, Blocks and ports)
A_MAX = 2.4        # V differential peak-to-peak: the search's upper bound (the tank swings 1.1 to 2.2 V)
BISECT = 8         # probes a frequency: 2.4 V / 2^8 = 9.4 mV of resolution
N_RUN = 48         # input cycles a probe runs
N_JUDGE = 24       # the last input cycles judged (12 output periods)
PTS = 50           # time points an input cycle (trap)
Q_MIN = 0.2        # V peak-to-peak differential at I and Q: less does not steer lo_buf and cml2cmos
PER_TOL = 0.05     # output edges' phase against the input: spread within 5 % of the output period
V_LO, V_HI_BELOW_VDD = 0.30, 0.29          # the pump's compliance window (as benches/tuning.py)
SWING_BANDS = (15, 31)                     # lowest band of each tail setting (band4 adds a tail segment)
T_OSC = 30e-9      # oscillator run: start-up and amplitude settled (the swing moves under 0.5 % after 20 ns)
T_READ = 6e-9      # swing read over the run's last 6 ns (about 17 cycles)
GAIN_BAND = 31     # lowest band: least Rp, least start-up gain
MARGIN_PCT = 30.0  # RV1: the tank's least swing at least 1.3 x the divider's least that divides

HEAD = """* {title}
.include {header}
.include {netlist}
.include {root}/rf/coil.sp
.include {root}/rf/mixer_load.sp
.options method=trap maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6
"""
DIV_LOADS = """\
xd2  tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd 0 ck cml2cmos
cck  ck 0 10f                      ; the multi-modulus divider's clock pin (tspc23 first stage) and its wire
"""
KICK_D2 = "ikd2 0 i_p pulse(0 10u 0.3n 20p 20p 100p)   ; starts the divide-by-two off its balanced state\n"
OSC = """\
ven  en  0 {en}
vb4 band4 0 {b4}
vb3 band3 0 {b3}
vb2 band2 0 {b2}
vb1 band1 0 {b1}
vb0 band0 0 {b0}
xosc tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl   tank_p tank_n vdd coil
vvc  vset 0 {vctrl:.4f}
xlpf vset 0 0 vlo vmid vhi vdd 0 vctrl lpf   ; vctrl through the filter, released, as the loop drives it
"""


def deck_text(title, header, netlist, body, control):
    return (HEAD.format(title=title, header=header, netlist=netlist, root=ROOT) + body
            + f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def rising_periods(t, v, level, t0):
    e = crossings(t, v, level, rising=True)
    return e[e > t0]


def probe(run_dir, header, netlist, vdd, f_in, amp, tag):
    """One run of the divide-by-two on an ideal differential sine of `amp` V peak-to-peak at f_in; True if it
    divides by two over the judged cycles (see the module's text)."""
    body = (f"vsup vdd 0 {vdd}\nxbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta\n"
            f"vip tank_p 0 sin({vdd} {amp / 4:.5f} {f_in:.6e} 0 0 0)\n"
            f"vin tank_n 0 sin({vdd} {-amp / 4:.5f} {f_in:.6e} 0 0 0)\n" + DIV_LOADS + KICK_D2)
    tstop = N_RUN / f_in
    tmax = 1.0 / (PTS * f_in)
    ctl = f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}\nwrite {tag}.raw v(i_p) v(i_n) v(q_p) v(q_n) v(ck)"
    deck = run_dir / f"{tag}.sp"
    deck.write_text(deck_text(f"div2_sense probe: {f_in / 1e9:.2f} GHz, {amp * 1e3:.1f} mV pp", header, netlist,
                              body, ctl))
    run_ngspice(deck, run_dir / f"{tag}.log")
    raw = read_raw(run_dir / f"{tag}.raw")
    t = raw["time"]
    t0 = (N_RUN - N_JUDGE) / f_in
    per = 2.0 / f_in
    n_out = N_JUDGE // 2
    for name, v, lvl, need_swing in (("q", raw["v(q_p)"] - raw["v(q_n)"], 0.0, True),
                                     ("i", raw["v(i_p)"] - raw["v(i_n)"], 0.0, True),
                                     ("ck", raw["v(ck)"], vdd / 2, False)):
        e = rising_periods(t, v, lvl, t0 - 0.25 * per)
        e = e[e <= tstop]
        if e.size < n_out or e.size > n_out + 1:
            return False
        # locked: every edge at the same phase of the input (a ring running by itself a little off f_in / 2
        # keeps the count over the window but drifts in phase)
        ph = e - per * np.arange(e.size)
        if np.ptp(ph) > PER_TOL * per:
            return False
        if need_swing and np.ptp(v[t > t0]) < Q_MIN:
            return False
    return True


def sensitivity(run_dir, header, netlist, vdd, out):
    worst, fails = 0.0, 0
    for f_in in F_IN:
        tag = f"sense_{f_in / 1e9:.1f}"
        if not probe(run_dir, header, netlist, vdd, f_in, A_MAX, tag + "_max"):
            print(f"div2_sense: {f_in / 1e9:.2f} GHz does not divide at {A_MAX:.2f} V pp", file=sys.stderr)
            out[f"div2_min_swing_mv_{f_in / 1e9:.1f}ghz"] = A_MAX * 1e3
            worst, fails = max(worst, A_MAX), fails + 1
            continue
        lo, hi = 0.0, A_MAX
        for k in range(BISECT):
            mid = 0.5 * (lo + hi)
            if probe(run_dir, header, netlist, vdd, f_in, mid, f"{tag}_{k}"):
                hi = mid
            else:
                lo = mid
        out[f"div2_min_swing_mv_{f_in / 1e9:.1f}ghz"] = hi * 1e3
        worst = max(worst, hi)
    out["div2_min_swing_mv"] = worst * 1e3
    out["div2_no_division"] = fails
    return worst


def bits(code, vdd):
    return {f"b{k}": vdd * ((code >> k) & 1) for k in range(5)}


def tank_swing(run_dir, header, netlist, vdd, out):
    pts = [(b, side, v) for b in SWING_BANDS for side, v in (("lo", V_LO), ("hi", vdd - V_HI_BELOW_VDD))]
    least = None
    for band, side, vc in pts:
        tag = f"tank_b{band:02d}_{side}"
        body = (f"vsup vdd 0 {vdd}\nxbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta\n"
                + OSC.format(en=vdd, vctrl=vc, **bits(band, vdd)) + DIV_LOADS + KICK_D2
                + "ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p)   ; starts the tank\n")
        tmax = 1.0 / (PTS * 3.0e9)
        ctl = f"tran {tmax:.4e} {T_OSC:.4e} 0 {tmax:.4e}\nwrite {tag}.raw v(tank_p) v(tank_n)"
        deck = run_dir / f"{tag}.sp"
        deck.write_text(deck_text(f"div2_sense tank swing: band {band}, vctrl {vc:.3f} V", header, netlist, body,
                                  ctl))
        run_ngspice(deck, run_dir / f"{tag}.log")
        raw = read_raw(run_dir / f"{tag}.raw")
        t, vd = raw["time"], raw["v(tank_p)"] - raw["v(tank_n)"]
        m = t > T_OSC - T_READ
        if crossings(t[m], vd[m], 0.0).size < 10:
            raise RuntimeError(f"band {band} at {vc:.3f} V: the tank does not oscillate")
        sw = float(np.ptp(vd[m]))
        out[f"tank_swing_mv_b{band:02d}_{side}"] = sw * 1e3
        least = sw if least is None else min(least, sw)
    out["tank_min_swing_mv"] = least * 1e3
    return least


def startup_gain(run_dir, header, netlist, vdd, out):
    gains, f_res = {}, None
    for side, vc in (("lo", V_LO), ("hi", vdd - V_HI_BELOW_VDD)):
        ys = {}
        for state, en in (("on", vdd), ("off", 0.0)):
            tag = f"gain_{side}_{state}"
            body = (f"vsup vdd 0 {vdd}\nvbe ben 0 {vdd}\nxbias vdd 0 ben nbias pbias ncas pcas vlo vmid vhi "
                    "bias_beta\n" + OSC.format(en=en, vctrl=vc, **bits(GAIN_BAND, vdd)) + DIV_LOADS
                    + "iac tank_n tank_p dc 0 ac 1                ; 1 A differential AC current into the tank\n")
            ctl = (f"ac lin 801 2.0e9 3.6e9\nlet vd = v(tank_p) - v(tank_n)\n"
                   f"wrdata {tag}.txt real(vd) imag(vd)")
            if state == "on":       # the pair's gm and gds at the start-up point (both halves alike)
                ctl = ("op\nlet gm_pair = @n.xosc.xm1.nsg13_lv_nmos[gm]\n"
                       "let gds_pair = @n.xosc.xm1.nsg13_lv_nmos[gds]\n"
                       "echo \"gm_pair = $&gm_pair\"\necho \"gds_pair = $&gds_pair\"\n") + ctl
            deck = run_dir / f"{tag}.sp"
            deck.write_text(deck_text(f"div2_sense start-up gain: band {GAIN_BAND}, vctrl {vc:.3f} V, "
                                      f"oscillator {state}", header, netlist, body, ctl))
            run_ngspice(deck, run_dir / f"{tag}.log")
            d = np.loadtxt(run_dir / f"{tag}.txt")
            f, z = d[:, 0], d[:, 1] + 1j * d[:, 3]
            ys[state] = (f, 1.0 / z)
            if state == "on":
                op = dict(line.split(" = ") for line in (run_dir / f"{tag}.log").read_text().splitlines()
                          if line.startswith(("gm_pair = ", "gds_pair = ")))
                if len(op) != 2:
                    raise RuntimeError(f"start-up gain at {vc:.3f} V: no gm or gds of the pair in {tag}.log")
                gm, gds = float(op["gm_pair"]), float(op["gds_pair"])
        f, y_on = ys["on"]
        _, y_off = ys["off"]
        b = y_on.imag
        k = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
        if k.size != 1:
            raise RuntimeError(f"start-up gain at {vc:.3f} V: {k.size} resonances of the tank in 2.0 to 3.6 GHz")
        k = int(k[0])
        w = -b[k] / (b[k + 1] - b[k])
        fr = f[k] + w * (f[k + 1] - f[k])
        g_loss = np.interp(fr, f, y_off.real)
        g_neg = -np.interp(fr, f, (y_on - y_off).real)
        if g_loss <= 0 or gm <= 0:
            raise RuntimeError(f"start-up gain at {vc:.3f} V: the tank's loss reads {g_loss:.3e} S, gm {gm:.3e} S")
        # the .ac difference is gm/2 - gds/2 of the pair: it checks the operating point's figures
        if abs(g_neg - 0.5 * (gm - gds)) > 0.05 * g_neg:
            raise RuntimeError(f"start-up gain at {vc:.3f} V: the pair's .ac conductance {g_neg * 1e3:.2f} mS "
                               f"against gm/2 - gds/2 = {0.5e3 * (gm - gds):.2f} mS from its operating point")
        gains[side] = 0.5 * gm / (g_loss + 0.5 * gds)
        out[f"vco_pair_gm_ms_{side}"] = gm * 1e3
        out[f"vco_startup_gain_{side}"] = gains[side]
        out[f"vco_startup_f_ghz_{side}"] = fr / 1e9
        out[f"tank_loss_ms_{side}"] = g_loss * 1e3
    out["vco_startup_gain"] = min(gains.values())


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/div2_sense" / corner)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("div2_sense: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed (run through signoff)")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    ntext = Path(netlist).read_text().lower()
    missing = [c for c in ("bias_beta", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos")
               if f".subckt {c} " not in ntext]
    if missing:
        sys.exit(f"div2_sense: cells missing from the bench's netlist: {', '.join(missing)}")
    part = os.environ.get("DIV2_PART", "all")
    out = {}
    w = {}
    w0 = time.time()
    if part in ("all", "sense"):
        sensitivity(run_dir, header, netlist, vdd, out)
        w["sense"] = time.time() - w0
    if part in ("all", "tank"):
        w1 = time.time()
        tank_swing(run_dir, header, netlist, vdd, out)
        w["tank"] = time.time() - w1
    if part in ("all", "gain"):
        w1 = time.time()
        startup_gain(run_dir, header, netlist, vdd, out)
        w["gain"] = time.time() - w1
    if "div2_min_swing_mv" in out and "tank_min_swing_mv" in out:
        out["div2_swing_margin_pct"] = 100.0 * (out["tank_min_swing_mv"] / out["div2_min_swing_mv"] - 1.0)
    for k, v in w.items():
        out[f"sim_minutes_{k}"] = v / 60
    out["sim_minutes_total"] = (time.time() - w0) / 60
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError) as exc:
        print(f"div2_sense: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
