#!/usr/bin/env python3
"""ramp_check: sign-off bench of the tuning bench's static reading against a slow vctrl ramp, one band at one
corner (design review, RV10).

benches/tuning.py reads every band from its own operating points: vctrl a DC source through the loop filter
(chain_fit.curves(): bias_beta, vco + coil, div2_cml, lo_buf + mixer load, cml2cmos, ck's pin), a kick,
tuning.T_SETTLE of start-up and f_osc from the tank's zero crossings over tuning.T_READ. This bench reads band
RAMP_BAND the same way at RAMP_LEVELS of the pump's window (0.30 V to vdd - 0.29 V) and at its two ends, and
compares it with one transient of the same chain under a slow ramp of vctrl: RAMP_LEAD at 0.30 V, up to
vdd - 0.29 V over RAMP_T, back down over RAMP_T.

Reading the ramp: the varactors' AC-coupled gates (10.5 kOhm on about 1.9 pF, tau about 20 ns) lag a ramp by
about slope x tau / 8 (a step of vctrl couples about an eighth of itself onto them), up to 2 % of the window at
RAMP_T, with opposite signs up and down: the mean of the up and the down reading at a level cancels it to first
order. Each reading counts the tank's cycles over RAMP_WIN centred where v(vctrl) itself passes the level (it
lags the filter's input by R3 C, about 7 ns), and is compared with the static curve at that window's mean vctrl
(the static point plus the local slope times the offset, a few mV). RV10 asks them to agree within 1 % of the
band's static range.

Every reading, static or ramp, is corrected for the trapezoidal step from its own time points, with c fitted
once a run on the middle level (benches/lib/trap_error.py). Both run under the same maximum step, so the
correction hardly moves the comparison. At tt the error taken out of a ramp reading and out of its static point
differ by 3.3 ppm at most (0.02 % of the range) and the figure stays at 2.20 %, so the step is not what
separates the two.

Figures: ramp_err_pct_<k> (the mean of up and down less the static point, as a share of the band's range, at
level k), ramp_check_max_pct (their largest magnitude), ramp_up_max_pct and ramp_down_max_pct (each direction
alone: the gates' lag), ramp_check_range_mhz, ramp_check_band, trap_c, ramp_step_diff_max_ppm (the largest
difference of the step's error in a ramp reading and in its static point), step_err_max_ppm, sim_minutes.
Exits non-zero if a run or a reading failed. Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_CORNER and SIGNOFF_VDD.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit, trap_error  # noqa: E402
from benches.lib.spice_raw import read_raw, crossings  # noqa: E402
from benches.tuning import T_READ, T_SETTLE, V_HI_BELOW_VDD, V_LO  # noqa: E402

RAMP_BAND = 16                            # the array's middle band
RAMP_LEAD = 60e-9                         # at 0.30 V before the ramp: start-up, three of the gates' time constants
RAMP_T = 120e-9                           # 0.30 V to vdd - 0.29 V, then back down over as long
RAMP_LEVELS = (0.1, 0.3, 0.5, 0.7, 0.9)   # levels compared, shares of the window
RAMP_WIN = 4e-9                           # a ramp reading: whole tank cycles over this long (vctrl moves 20 mV)
CELLS = ("bias_beta", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/ramp_check" / corner)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("ramp_check: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed (run through signoff)")
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    ntext = Path(netlist).read_text().lower()
    missing = [c for c in CELLS if f".subckt {c} " not in ntext]
    if missing:
        sys.exit(f"ramp_check: cells missing from the bench's netlist: {', '.join(missing)}")
    w0 = time.time()
    v_lo, v_hi = V_LO, vdd - V_HI_BELOW_VDD
    levels = [v_lo + a * (v_hi - v_lo) for a in RAMP_LEVELS]

    # static points, as the tuning bench reads them (the window's ends give the band's range), and the run's c
    # from the middle level read again at the fine step
    pts = [(RAMP_BAND, v) for v in [v_lo] + levels + [v_hi]]
    f, e_static, _ = trap_error.read_curves(run_dir, header, netlist, pts, "static", T_SETTLE, T_READ)
    i_fit = 1 + len(levels) // 2
    c_trap, _, _ = trap_error.fit_run(run_dir, header, netlist, pts[i_fit], f[i_fit], e_static[i_fit], T_SETTLE,
                                      T_READ)
    f = np.array([trap_error.correct(x, y, c_trap) for x, y in zip(f, e_static)])
    fs, rng = f[1:-1], f[-1] - f[0]
    if rng <= 0:
        raise RuntimeError(f"band {RAMP_BAND} does not rise with vctrl: range {rng / 1e6:.2f} MHz")

    # the ramp: one transient of the same chain, vctrl through the filter
    body = (f".param code={RAMP_BAND}\n" + "\n".join(
        f".param b{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}" for k in range(5)) + "\n"
        + chain_fit.CHAIN.format()
        + chain_fit.FILTER.format(vctrl=f"pwl(0 {v_lo:.5f} {RAMP_LEAD:.4e} {v_lo:.5f} {RAMP_LEAD + RAMP_T:.4e} "
                                        f"{v_hi:.5f} {RAMP_LEAD + 2 * RAMP_T:.4e} {v_lo:.5f})")
        + "cck ck 0 10f       ; the divider's clock pin (tspc23 first stage) and its wire\n")
    tmax = chain_fit._tmax(RAMP_BAND)
    deck = run_dir / "ramp.sp"
    deck.write_text(chain_fit._deck(header, netlist, body,
                                    f"tran {tmax:.4e} {RAMP_LEAD + 2 * RAMP_T:.4e} 0 {tmax:.4e}\n"
                                    "write ramp.raw v(tank_p) v(tank_n) v(vctrl)",
                                    f"* ramp_check: band {RAMP_BAND}, vctrl {v_lo:.3f} to {v_hi:.3f} V and back"))
    chain_fit.run_ngspice(deck, run_dir / "ramp.log")
    raw = read_raw(run_dir / "ramp.raw")
    t, vc, vd = raw["time"], raw["v(vctrl)"], raw["v(tank_p)"] - raw["v(tank_n)"]
    e = crossings(t, vd, 0.0)
    slope = np.gradient(fs, levels)

    def reading(tc):
        ee = e[(e >= tc - RAMP_WIN / 2) & (e <= tc + RAMP_WIN / 2)]
        if ee.size < 8:
            raise RuntimeError(f"ramp: {ee.size} tank cycles in the window at {tc * 1e9:.1f} ns")
        m = (t >= ee[0]) & (t <= ee[-1])
        fr = (ee.size - 1) / (ee[-1] - ee[0])
        term = trap_error.step_term(t, ee[0], ee[-1], fr)
        return trap_error.correct(fr, term, c_trap), float(np.trapezoid(vc[m], t[m]) / (ee[-1] - ee[0])), term

    out, errs, ups, dns, step_diff = {}, [], [], [], []
    for k, lv in enumerate(levels):
        up = crossings(t, vc, lv, rising=True)
        dn = crossings(t, vc, lv, rising=False)
        up = up[(up > RAMP_LEAD) & (up < RAMP_LEAD + RAMP_T)]
        dn = dn[dn > RAMP_LEAD + RAMP_T]
        if up.size < 1 or dn.size < 1:
            raise RuntimeError(f"ramp: vctrl does not pass {lv:.3f} V both ways")
        dev = []
        for tc in (up[0], dn[0]):
            fr, vbar, term = reading(tc)
            dev.append(100 * (fr - (fs[k] + slope[k] * (vbar - lv))) / rng)
            step_diff.append(trap_error.error_ppm(term, c_trap) - trap_error.error_ppm(e_static[1 + k], c_trap))
        ups.append(dev[0])
        dns.append(dev[1])
        errs.append(0.5 * (dev[0] + dev[1]))
        out[f"ramp_err_pct_{k}"] = errs[-1]
    out.update({"ramp_check_band": RAMP_BAND, "ramp_check_range_mhz": rng / 1e6,
                "ramp_up_max_pct": float(np.max(np.abs(ups))), "ramp_down_max_pct": float(np.max(np.abs(dns))),
                "ramp_check_max_pct": float(np.max(np.abs(errs))), "trap_c": c_trap,
                "ramp_step_diff_max_ppm": max(step_diff, key=abs),
                "step_err_max_ppm": max((trap_error.error_ppm(x, c_trap) for x in e_static), key=abs),
                "sim_minutes": (time.time() - w0) / 60})
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError) as exc:
        print(f"ramp_check: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
