#!/usr/bin/env python3
"""Plot a lock transient: the LO's frequency error over sliding 100 ns windows, vctrl and vcp.

    python3 benches/plot/plot_loop.py settle RUN_FOLDER/settle.raw "name of the run" doc/lock_tt.png
    python3 benches/plot/plot_loop.py whole RUN_FOLDER/loop.raw "name of the run" doc/lock_transistors_tt.png

`settle` reads the loop bench's settling run (the LO's cycles counted between the divider's edges, benches/loop.py);
`whole` reads the whole transistor run of `make loop-transistors` (the LO's own edges).
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from benches import loop  # noqa: E402
from benches.design import loop_transistors  # noqa: E402
from benches.lib.spice_raw import crossings, read_raw  # noqa: E402
from model.channels import F_REF, channel  # noqa: E402
from model.mash111 import mean_ratio  # noqa: E402


def main(argv):
    if len(argv) != 4 or argv[0] not in ("settle", "whole"):
        sys.exit(__doc__)
    kind, raw, name, out = argv[0], read_raw(argv[1]), argv[2], argv[3]
    t = raw["time"]
    f_lo = F_REF * mean_ratio(channel("LK").frac)
    if kind == "settle":
        edges, cycles = loop.lo_edges(t, raw["v(fdiv)"], raw["v(ratio)"], 1.2)
        t_preset, t_step = loop.T_PRESET, loop.T_STEP
    else:
        edges = crossings(t, raw["v(lo_p)"] - raw["v(lo_n)"], 0.0)
        cycles = np.arange(edges.size)
        t_preset, t_step = loop_transistors.T_PRESET, loop_transistors.T_STEP
    mids, errs = loop.windows(edges, cycles, max(t_preset - 30e-9, edges[0]), t[-1], f_lo)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    a1.plot(mids * 1e6, errs, lw=1)
    a1.axhline(50, color="grey", ls=":", lw=0.8)
    a1.axhline(-50, color="grey", ls=":", lw=0.8)
    a1.set_ylabel("LO error, 100 ns windows (ppm)")
    a1.set_ylim(max(min(errs.min() * 1.1, -100), -4000), min(max(errs.max() * 1.1, 100), 4000))
    a1.axvline(t_preset * 1e6, color="k", lw=0.6)
    a1.axvline(t_step * 1e6, color="k", lw=0.6)
    a1.set_title(name, fontsize=9)
    a2.plot(t * 1e6, raw["v(vcp)"], lw=0.4, label="vcp")
    a2.plot(t * 1e6, raw["v(vctrl)"], lw=0.8, label="vctrl")
    a2.set_ylabel("V")
    a2.set_xlabel("time (us): release of the preset, 0.5 ns reference step")
    a2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
