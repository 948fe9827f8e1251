#!/usr/bin/env python3
"""The whole transistor loop at one corner, from preset codes to lock and a phase step: release 1's proof.

Not a sign-off bench (it takes about 155 minutes at tt, over CI's budget of 30 minutes a bench; the loop bench's
two runs stand for it in CI): `make loop-transistors` runs it through `signoff sim` at tt, and the README records
its result with its commit, a failure too.

The deck is the loop bench's whole transistor deck (benches/loop.py, whole_deck): cells/lo_synth.sp, the MASH
through d_cosim, the coil and the mixer load. Band, start, skew and pump code come from the loop bench's fit
(benches/loop.py, fit), whose frequencies are step-free. The deck runs at its cap (xtrtol 50), so the trapezoidal
rule runs its oscillator slow by c e of that cap; its loop then locks with vctrl higher by c e f / Kvco, and its
start is the fit's START_PPM vctrl moved by that much (loop.held_shift), so that it starts START_PPM off in its
own cycles. A short first pass of the start alone prints the held deck against its fit, both step-free, and gives
the divider's edges (--first-pass stops there). The whole run starts the reference so that the divider's first
edge after the release sits at the lock point, releases the hold at T_PRESET, steps the reference by 0.5 ns at
T_STEP (on the skew state's long side) and stops at T_STOP. The LO's errors are its own cycles counted against
the reference, as the loop counts them. Prints the start error, the LO's error over the last 0.5 us
(freq_error_ppm), the lock time, the step's peak and settling, power_mw over the last 0.5 us, vcp's range, the
transistor count and the CPU seconds; exits non-zero only when a run fails.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import loop  # noqa: E402
from benches.lib.spice_raw import crossings, read_raw  # noqa: E402
from model.channels import channel  # noqa: E402

T_PRESET = 100e-9          # the hold released, the MASH out of reset
T_STEP = 1.2e-6            # the reference's 0.5 ns phase step
T_STOP = 2.7e-6
POINTS_PER_CYCLE = 50      # the deck's cap: about -1500 ppm, a lock 0.05 V above the fit's at 95 MHz/V. At 20
                           # (-8000 ppm at 23 points a cycle) the deck's lock point lay near the pump's window's top


def main():
    first_pass = "--first-pass" in sys.argv[1:]
    chan = channel(os.environ.get("LO_CHANNEL", "LK"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop_transistors")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    corner, vdd, header_path, cells_path, cells_text = loop.corner_inputs(run_dir, drawn=True)
    header = header_path.read_text()
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    w0 = time.time()
    f = loop.fit(run_dir, header_path, cells_path, corner, vdd, chan, deck_ppc=POINTS_PER_CYCLE, log=log)
    loop.compile_rtl(run_dir, "mash_cosim", ["rtl/mash_cosim.sv", "rtl/mash111.sv"], chan.frac, "mash.vvp")

    # the start: the filter's capacitor nodes charged to the fit's start plus the step's shift at this cap (held
    # through the operating point, then by the pump's hold until the release); the replica keeps its own
    shift = loop.held_shift(f, POINTS_PER_CYCLE)
    v0 = f["v_start"] + shift
    if not f["window"][0] < f["v_lock"] + shift < f["window"][1]:
        raise loop.BenchError(f"the deck's lock point {f['v_lock'] + shift:.3f} V lies outside the pump's window at "
                              f"{POINTS_PER_CYCLE} points a cycle")
    start_ic = {"xsyn.xlpf.c1": v0, "vcp": v0, "vctrl": v0}

    # pass 1: the start alone, the held deck against its fit and the divider's edges
    deck = run_dir / "preset.sp"
    deck.write_text(loop.whole_deck(run_dir, header, cells_path, vdd, chan, f, [0.5e-9], T_PRESET + 2e-9,
                                    "preset.raw", POINTS_PER_CYCLE, T_PRESET, ic=start_ic))
    loop.run_ngspice(deck)
    pre = read_raw(run_dir / "preset.raw")
    held = loop.held_against_fit(pre, f, loop.FIT_SETTLE, loop.FIT_SETTLE + loop.FIT_READ)
    late = loop.held_against_fit(pre, f, T_PRESET - 50e-9, T_PRESET)
    first = dict(band=f["band"], pump_code=f["icp"], start_vctrl_v=v0, ic_shift_mv=shift * 1e3,
                 trap_c=f["trap_c"], trap_c_deck=f["trap_c_deck"], fit_step_ppm=f["fit_step_ppm"],
                 held_step_ppm=held["held_step_ppm"], held_fit_offset_ppm=held["held_fit_offset_ppm"],
                 held_late_fit_offset_ppm=late["held_fit_offset_ppm"], held_own_error_ppm=late["held_own_ppm"],
                 first_pass_minutes=(time.time() - w0) / 60)
    print(f"loop-transistors: corner {corner}, channel {chan.name}, first pass (the start, held)")
    for k, v in first.items():
        print(f"{k} = {v:.6g}", flush=True)
    if first_pass:
        return 0
    e = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    e = e[e > T_PRESET - 60e-9]
    if e.size < 4:
        raise loop.BenchError(f"the divider gave {e.size} edges in the hold's last 60 ns")
    period = float(np.mean(np.diff(e)))
    # the divider's first edge after the release: from the first pass if it got there, else one period on
    later = e[e > T_PRESET + 0.2e-9]
    first_after = later[0] if later.size else e[-1] + period * np.ceil((T_PRESET + 0.2e-9 - e[-1]) / period)
    side = loop.long_side(f["sel"])
    lock_ns = loop.LOCK_NS.get(corner, 1.9) * side
    ref_first = (first_after - lock_ns * 1e-9) % loop.T_REF
    ref_first += 0.0 if ref_first > 0.2e-9 else loop.T_REF
    edges, t0 = [], ref_first
    while t0 < T_STOP:
        edges.append(t0 + (side * loop.STEP_S if t0 >= T_STEP else 0.0))
        t0 += loop.T_REF

    # pass 2: the whole run
    deck = run_dir / "loop.sp"
    deck.write_text(loop.whole_deck(run_dir, header, cells_path, vdd, chan, f, edges, T_STOP, "loop.raw",
                                    POINTS_PER_CYCLE, T_PRESET, ic=start_ic))
    loop.run_ngspice(deck)
    raw = read_raw(run_dir / "loop.raw")
    t = raw["time"]
    if t[-1] < T_STOP * 0.999:
        raise loop.BenchError(f"the run stopped at {t[-1]:.3e} s")
    lo = crossings(t, raw["v(lo_p)"] - raw["v(lo_n)"], 0.0)
    cyc = np.arange(lo.size)
    f_lo = f["f_target"] / 2

    def err(a, b):
        i = np.nonzero((lo >= a) & (lo <= b))[0]
        return ((cyc[i[-1]] - cyc[i[0]]) / (lo[i[-1]] - lo[i[0]]) / f_lo - 1) * 1e6

    fig = dict(first)
    fig["start_error_ppm"] = err(T_PRESET - 40e-9, T_PRESET)
    fig["freq_error_ppm"] = abs(err(T_STOP - loop.WINDOW, T_STOP))
    mids, errs = loop.windows(lo, cyc, T_PRESET, T_STEP, f_lo)
    fig["lock_time_us"] = (loop.settled_after(mids, errs) - T_PRESET) * 1e6
    mids, errs = loop.windows(lo, cyc, T_STEP, T_STOP, f_lo)
    fig["step_peak_ppm"] = float(np.max(np.abs(errs)))
    fig["step_settle_us"] = (loop.settled_after(mids, errs) - T_STEP) * 1e6
    win = t >= T_STOP - loop.WINDOW
    fig["power_mw"] = float(np.trapezoid(-raw["i(vdd)"][win], t[win]) / (t[win][-1] - t[win][0]) * vdd * 1e3)
    after = t >= T_PRESET + 200e-9
    fig["vcp_min_v"] = float(raw["v(vcp)"][after].min())
    fig["vcp_max_v"] = float(raw["v(vcp)"][after].max())
    fig["transistors"] = loop.loop_transistors()
    fig["minutes"] = (time.time() - w0) / 60
    fig["cpu_s"] = sum(os.times()[2:4])
    print(f"loop-transistors: corner {corner}, channel {chan.name}, whole transistor deck to {T_STOP * 1e6:.1f} us")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, OSError, ValueError, IndexError, KeyError) as exc:
        print(f"loop-transistors: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
