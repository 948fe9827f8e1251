#!/usr/bin/env python3
"""Plot a loop bench run's lock transient: LO frequency error (100 ns windows), vctrl and vcp.

    python3 benches/plot_loop.py RUN_FOLDER/loop.raw "name of the run" docs/lock_tt.png
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.loop import T_PRESET, T_STEP  # noqa: E402
from benches.spice_raw import crossings, read_raw  # noqa: E402
from model.channels import F_REF, channel  # noqa: E402
from model.mash111 import mean_ratio  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    raw, name, out = read_raw(argv[0]), argv[1], argv[2]
    t = raw["time"]
    f_target = F_REF * mean_ratio(channel("LK").frac)
    edges = crossings(t, raw["v(lo_p)"] - raw["v(lo_n)"], 0.0)
    mids, errs = [], []
    for a in np.arange(T_PRESET - 60e-9, t[-1] - 100e-9, 20e-9):
        e = edges[(edges >= a) & (edges < a + 100e-9)]
        if e.size > 10:
            mids.append((a + 50e-9) * 1e6)
            errs.append(((e.size - 1) / (e[-1] - e[0]) / f_target - 1) * 1e6)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax1.plot(mids, errs, lw=1)
    ax1.axhspan(-50, 50, color="g", alpha=0.15, label="+-50 ppm")
    ax1.set_ylabel("LO error, ppm (100 ns)")
    ax1.set_ylim(-3000, 3000)
    ax1.legend(loc="upper right", fontsize=8)
    keep = slice(None, None, max(1, t.size // 20000))
    ax2.plot(t[keep] * 1e6, raw["v(vcp)"][keep], lw=0.5, label="vcp")
    ax2.plot(t[keep] * 1e6, raw["v(vctrl)"][keep], lw=1, label="vctrl")
    ax2.set_ylabel("V")
    ax2.set_xlabel("time, us")
    ax2.legend(loc="upper right", fontsize=8)
    for ax in (ax1, ax2):
        ax.axvline(T_PRESET * 1e6, color="k", lw=0.5, ls=":")
        ax.axvline(T_STEP * 1e6, color="r", lw=0.5, ls=":")
    fig.suptitle(f"lo_synth lock transient, channel LK, hold released at {T_PRESET*1e6:.1f} us, "
                 f"0.5 ns reference step at {T_STEP*1e6:.1f} us\n{name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
