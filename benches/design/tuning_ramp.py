#!/usr/bin/env python3
"""tuning_ramp: RV10's check of the tuning bench's static reading, in one band at one corner (`make tuning-ramp`).

benches/tuning.py reads every band from operating points with vctrl a DC source (chain_fit.curves(), its T_SETTLE
of start-up and T_READ read). This script reads the same band under a slow vctrl ramp over the pump's window,
0.30 V to vdd - 0.29 V, in one transient of the same oscillator chain, and compares: at each of N_STATIC
levels, the ramp's frequency (whole cycles in a T_WIN window centred where the ramp passes the level) against
the static curve (straight between the static points) at that window's average vctrl, as a share of the
band's static range. They must agree within 1 % (RV10's test).

Why the ramp is T_RAMP long: the varactors' gates sit on a 21 kOhm bias resistor with about 1.8 pF (tau about
37 ns), and a step of vctrl couples about an eighth of itself onto them; under a ramp of slope s the gates lag
by about s tau / 8, which is 0.46 % of the window's range at 1 us. T_LEAD at 0.30 V first lets the oscillation
and the gate bias settle (three tau): the oscillation's own swing moves the AC-coupled gates too, and the tank
still drifts by 0.03 % over the lead's first 100 ns.

Costs about 1.2 us of the oscillator chain: 21 minutes at tt on one thread of the shared machine; too long
for the sign-off bench. First result (tt, this script as it stands, the comparison's lines run on the same raw
files): the ramp reads above 4 + 4 ns static points (T_READ was 4 ns then) by 0.6 % of the range at 0.30 V to 3.6 % at
vdd - 0.29 V, so the check fails: the static points are read before the gates have come back. That run had
vctrl a source on vctrl in both; curves() now drives it through the filter (cells/lpf.sp, RV11), which moves
the static points by the tank's second harmonic on vctrl (about 600 ppm at band 14): not rerun since.

Reads SIGNOFF_HEADER / SIGNOFF_NETLIST / SIGNOFF_CORNER / SIGNOFF_VDD if set, else writes tt's header from
the kit and the cells' netlist itself. Prints `name = number`; exits non-zero if a run failed or the check
missed.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit, trap_error  # noqa: E402
from benches.lib.spice_raw import read_raw, crossings  # noqa: E402
from benches.tuning import T_READ, T_SETTLE, V_HI_BELOW_VDD, V_LO  # noqa: E402

BAND = 16                 # the array's middle
T_LEAD = 110e-9           # at 0.30 V before the ramp: three gate-bias time constants
T_RAMP = 1e-6             # 0.30 V to vdd - 0.29 V
N_STATIC = 5              # static levels over the window, the ends included
T_WIN = 8e-9              # ramp frequency read over this long around each level (the ramp moves 5 mV in it)
LIMIT_PCT = 1.0           # agreement, share of the band's static range (RV10)
CELLS = ("bias_beta", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos", "tspc23", "mmd_ext")
TT_HEADER = """* tt, 1.2 V, 27 C (as signoff's corner header)
.lib {m}/cornerMOSlv.lib mos_tt
.lib {m}/cornerMOShv.lib mos_tt
.lib {m}/cornerRES.lib res_typ
.lib {m}/cornerCAP.lib cap_typ
.lib {m}/cornerHBT.lib hbt_typ
.lib {m}/cornerDIO.lib dio_tt
.include {m}/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
"""


def inputs(run_dir):
    """The corner's header and the cells' netlist: signoff's when it runs this, else tt's written here."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_VDD", "1.2")))
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    hdr, net = run_dir / "tt_header.sp", run_dir / "cells.spice"
    hdr.write_text(TT_HEADER.format(m=models))
    net.write_text("\n".join((ROOT / "cells" / f"{c}.sp").read_text() for c in CELLS))
    return str(hdr), str(net), "tt", 1.2


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/tuning_ramp")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist, corner, vdd = inputs(run_dir)
    v_lo, v_hi = V_LO, vdd - V_HI_BELOW_VDD
    levels = np.linspace(v_lo, v_hi, N_STATIC)

    # static points, as the tuning bench reads them, with the step's error out (c from the middle level)
    pts = [(BAND, float(v)) for v in levels]
    f_static, e_static, _ = trap_error.read_curves(run_dir, header, netlist, pts, "static", T_SETTLE, T_READ)
    mid = N_STATIC // 2
    c_trap, _, _ = trap_error.fit_run(run_dir, header, netlist, pts[mid], f_static[mid], e_static[mid], T_SETTLE,
                                      T_READ)
    f_static = np.array([trap_error.correct(x, y, c_trap) for x, y in zip(f_static, e_static)])

    # the ramp: chain_fit's oscillator chain, vctrl a PWL source, the same time step
    t_end = T_LEAD + T_RAMP + T_WIN
    vsrc = f"pwl(0 {v_lo:.5f} {T_LEAD:.4e} {v_lo:.5f} {T_LEAD + T_RAMP:.4e} {v_hi:.5f})"
    # the ramp on vctrl itself: through the filter (as curves() now reads its DC points) R1 C1 would lag it
    body = chain_fit._bits(BAND) + "\n" + chain_fit.CHAIN.format() + chain_fit.DIRECT.format(vctrl=vsrc)
    body += "cck ck 0 10f       ; the divider's clock pin (tspc23 first stage) and its wire\n"
    tmax = chain_fit._tmax(BAND)
    ctl = f"tran {tmax:.4e} {t_end:.4e} 0 {tmax:.4e}\nwrite ramp.raw v(tank_p) v(tank_n) v(vctrl)"
    deck = run_dir / "ramp.sp"
    deck.write_text(chain_fit._deck(header, netlist, body, ctl,
                                    f"* tuning_ramp: band {BAND}, vctrl ramped {v_lo:.2f} to {v_hi:.2f} V"))
    chain_fit.run_ngspice(deck, run_dir / "ramp.log")
    raw = read_raw(run_dir / "ramp.raw")
    t = raw["time"]
    e = crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)
    vc = raw["v(vctrl)"]

    def read_at(tc):
        """The ramp's frequency over whole cycles in T_WIN around tc (the step's error out), and vctrl's average
        over those cycles."""
        x = e[(e >= tc - T_WIN / 2) & (e <= tc + T_WIN / 2)]
        if x.size < 10:
            raise RuntimeError(f"ramp: {x.size} tank cycles around {tc * 1e9:.1f} ns")
        m = (t >= x[0]) & (t <= x[-1])
        f = (x.size - 1) / (x[-1] - x[0])
        f = trap_error.correct(f, trap_error.step_term(t, x[0], x[-1], f), c_trap)
        return f, np.trapezoid(vc[m], t[m]) / (x[-1] - x[0])

    # where the ramp passes each level; the static curve (straight between its points, the end segments
    # carried on) is taken at each window's own average vctrl, which is within about 1 mV of the level
    reads = np.array([read_at(T_LEAD + T_RAMP * (v - v_lo) / (v_hi - v_lo)) for v in levels])
    f_ramp, v_ramp = reads[:, 0], reads[:, 1]
    seg = np.clip(np.searchsorted(levels, v_ramp) - 1, 0, N_STATIC - 2)
    slope = (f_static[seg + 1] - f_static[seg]) / (levels[seg + 1] - levels[seg])
    f_ref = f_static[seg] + slope * (v_ramp - levels[seg])
    span = f_static[-1] - f_static[0]
    dev = 100 * (f_ramp - f_ref) / span
    print(f"trap_c = {c_trap:.4g}")
    print(f"band = {BAND}\nrange_static_mhz = {span / 1e6:.6g}\nrange_ramp_mhz = {(f_ramp[-1] - f_ramp[0]) / 1e6:.6g}")
    for v, fs, vr, fr, d in zip(levels, f_static, v_ramp, f_ramp, dev):
        print(f"# vctrl {v:.3f} V: static {fs / 1e9:.6f} GHz; ramp at {vr:.4f} V {fr / 1e9:.6f} GHz, "
              f"{d:+.3f} % of the range")
    print(f"ramp_vs_static_max_pct = {np.abs(dev).max():.4g}")
    if np.abs(dev).max() > LIMIT_PCT:
        print(f"tuning_ramp: the static curve misses the ramp by {np.abs(dev).max():.3g} % of the band's range "
              f"(limit {LIMIT_PCT} %)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError, KeyError) as exc:
        print(f"tuning_ramp: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
