#!/usr/bin/env python3
"""plot_pushing: the LO's TIE in the pushing bench's floor and ripple windows, with and without the drift term.

Usage: python3 benches/design/plot_pushing.py OUT.png RUN_FOLDER [TITLE]
RUN_FOLDER holds one run's pushing.txt (signoff's spec/pushing/CORNER folder).
"""
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from pushing_post import FLOOR, RIPPLE, fit_tie, rising_crossings, window  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out, folder = sys.argv[1], sys.argv[2]
    d = np.loadtxt(os.path.join(folder, "pushing.txt"))
    tc = rising_crossings(d[:, 0], d[:, 1])

    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for ax, (name, win) in zip(axes, (("floor, no ripple", FLOOR), ("ripple, 10 mV at 20 MHz", RIPPLE))):
        sel = tc[window(tc, *win)]
        for drift, style in ((False, "--"), (True, "-")):
            tie, amp, _ = fit_tie(sel, drift=drift)
            label = ("line + drift" if drift else "line") + f": sine {2e12 * amp:.3f} ps pp"
            ax.plot(sel * 1e9, tie * 1e12, style, label=label)
        ax.set_title(name, fontsize=10)
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[0].set_ylabel("TIE (ps)")
    if len(sys.argv) > 3:
        fig.suptitle(sys.argv[3], fontsize=10)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
