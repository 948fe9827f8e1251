#!/usr/bin/env python3
"""The whole transistor loop at one corner, from preset codes to lock and a phase step: release 1's proof.

Not a sign-off bench (it takes 60 to 100 minutes at tt, over CI's budget of 30 minutes a bench; the loop bench's
two runs stand for it in CI): `make loop-transistors` runs it through `signoff sim` at tt, and the README records
its result with its commit, a failure too.

The deck is the loop bench's whole transistor deck (benches/loop.py, whole_deck): cells/lo_synth.sp, the MASH
through d_cosim, the coil and the mixer load. Band, start, skew and pump code come from the loop bench's fit
(benches/loop.py, fit) read at this deck's own time step (POINTS_PER_CYCLE), so that the start error it
predicts is the deck's; the start is the filter charged to the vctrl the fit puts START_PPM off lock (held by the
pump's hold, as in the loop bench's settling run). A short first run of the start alone gives the divider's edges; the whole run starts the
reference so that the divider's first edge after the release sits at the lock point, releases the hold at
T_PRESET, steps the reference by 0.5 ns at T_STEP and stops at T_STOP. Prints the start error, the LO's error
over the last 0.5 us (freq_error_ppm), the lock time, the step's peak and settling, power_mw over the last 0.5 us,
vcp's range, the transistor count and the CPU seconds; exits non-zero only when a run fails.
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
POINTS_PER_CYCLE = 20      # the deck's time step (20 points an oscillator cycle reads about 0.26 % low: the fit
                           # reads the oscillator at the same step, so the bands and presets are the deck's own)


def main():
    chan = channel(os.environ.get("LO_CHANNEL", "LK"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop_transistors")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    corner, vdd, header_path, cells_path, cells_text = loop.corner_inputs(run_dir)
    header = header_path.read_text()
    log = lambda s: print(s, file=sys.stderr, flush=True)  # noqa: E731
    w0 = time.time()
    f = loop.fit(run_dir, header_path, cells_path, corner, vdd, chan, ppc=POINTS_PER_CYCLE, log=log)
    loop.compile_rtl(run_dir, "mash_cosim", ["rtl/mash_cosim.sv", "rtl/mash111.sv"], chan.frac, "mash.vvp")
    # the start: the filter's capacitor nodes charged to the vctrl the fit puts START_PPM off lock (held through
    # the operating point, then by the pump's hold until the release); the replica keeps its own operating point
    v0 = f["v_start"]
    start_ic = {"xsyn.xlpf.c1": v0, "vcp": v0, "vctrl": v0}
    # pass 1: the start alone, for the divider's edges
    deck = run_dir / "preset.sp"
    deck.write_text(loop.whole_deck(run_dir, header, cells_path, vdd, chan, f, [0.5e-9], T_PRESET + 2e-9,
                                    "preset.raw", POINTS_PER_CYCLE, T_PRESET, ic=start_ic))
    loop.run_ngspice(deck)
    pre = read_raw(run_dir / "preset.raw")
    e = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    e = e[e > T_PRESET - 60e-9]
    if e.size < 4:
        raise loop.BenchError(f"the divider gave {e.size} edges in the hold's last 60 ns")
    period = float(np.mean(np.diff(e)))
    # the divider's first edge after the release: from the first pass if it got there, else one period on
    later = e[e > T_PRESET + 0.2e-9]
    first_after = later[0] if later.size else e[-1] + period * np.ceil((T_PRESET + 0.2e-9 - e[-1]) / period)
    lock_ns = loop.LOCK_NS.get(corner, 1.9) * (1 if f["sel"] == (0, 1) else -1)
    ref_first = (first_after - lock_ns * 1e-9) % loop.T_REF
    ref_first += 0.0 if ref_first > 0.2e-9 else loop.T_REF
    edges, t0 = [], ref_first
    while t0 < T_STOP:
        edges.append(t0 + (loop.STEP_S if t0 >= T_STEP else 0.0))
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

    fig = dict(band=f["band"], pump_code=f["icp"], start_vctrl_v=f["v_start"])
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
    fig["transistors"] = loop.loop_transistors(cells_text)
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
