#!/usr/bin/env python3
"""trap_spread: the trapezoidal rule's c over the band array, each point fitted on its own.

The benches take the step's error out with one c a run (benches/lib/trap_error.py), fitted on band 16 at the
window's top. This script fits c at both window ends of BANDS from a coarse and a fine read of each point alone
(chain_fit.curves(), the tuning bench's start-up and read), and prints what one c a run leaves at each point
when the bench's own step (PTS_RUN points a cycle at the band's top) is corrected with the c of FIT_POINT.

At tt, coarse 40 and fine 200: c 0.988 at band 0, 0.30 V, and 1.123 at its top; 1.15 to 1.22 over bands 8 to 31.
With band 16's top as the run's c, the residual at 50 points a cycle is 208 ppm at band 0's bottom, 80 ppm at its
top and within 48 ppm from band 8 down. About 6.5 minutes at tt on one thread.

Reads SIGNOFF_HEADER / SIGNOFF_NETLIST / SIGNOFF_CORNER / SIGNOFF_VDD if set, else writes tt's header from the
kit and the cells' netlist itself. Prints `name = number`.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches.design.tuning_ramp import inputs  # noqa: E402
from benches.lib import chain_fit, trap_error  # noqa: E402
from benches.tuning import T_READ, T_SETTLE, V_HI_BELOW_VDD, V_LO  # noqa: E402

BANDS = (0, 8, 16, 24, 31)
PTS_COARSE = 40
PTS_RUN = chain_fit.PTS_CYCLE
FIT_POINT = (16, "hi")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/trap_spread")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header, netlist, corner, vdd = inputs(run_dir)
    ends = {"lo": V_LO, "hi": vdd - V_HI_BELOW_VDD}
    points = [(b, ends[k]) for b in BANDS for k in ("lo", "hi")]

    # each point at the coarse and the fine step
    f_c, e_c, _ = trap_error.read_curves(run_dir, header, netlist, points, "coarse", T_SETTLE, T_READ,
                                         ppc=PTS_COARSE)
    f_f, e_f, _ = trap_error.read_curves(run_dir, header, netlist, points, "fine", T_SETTLE, T_READ,
                                         ppc=trap_error.FINE_PPC)
    fits = [trap_error.fit_c(a, b, c, d) for a, b, c, d in zip(f_c, e_c, f_f, e_f)]

    # what the run's one c leaves at the bench's own step (e scales as the step squared)
    c_run = fits[points.index((FIT_POINT[0], ends[FIT_POINT[1]]))][0]
    print(f"corner = {corner}\ntrap_c_run = {c_run:.4g}")
    for (band, v), (c, f0), e in zip(points, fits, e_c):
        e_run = e * (PTS_COARSE / PTS_RUN) ** 2
        left = 1e6 * ((1 - c * e_run) / (1 - c_run * e_run) - 1)
        tag = f"b{band:02d}_{v:.2f}v"
        print(f"trap_c_{tag} = {c:.4g}\nf0_{tag}_ghz = {f0 / 1e9:.7g}\nleft_{tag}_ppm = {left:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError, KeyError) as exc:
        print(f"trap_spread: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
