#!/usr/bin/env python3
"""Tuning curves of every band (f_osc against vctrl) from the figures benches/tuning.py printed (its static
points at the pump's window ends), one panel a corner.

usage: python3 benches/plot/plot_tuning.py "RUN NAME" doc/tuning.png CORNER=FIGURES.txt [CORNER=FIGURES.txt ...]
FIGURES.txt holds the bench's `name = number` lines at that corner (its stdout, or its run.log in a signoff run).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def panel(ax, src, corner):
    fig_vals = {}
    for line in open(src):
        m = re.search(r"\b([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            fig_vals[m.group(1)] = float(m.group(2))
    # the window's ends (benches/tuning.py's static points); a middle point where the figures hold one
    levels = [k for k in ("lo", "mid", "hi") if f"vctrl_{k}_v" in fig_vals]
    v = [fig_vals[f"vctrl_{k}_v"] for k in levels]
    missing = [c for c in range(32) if f"f_lo_b{c:02d}_ghz" not in fig_vals]
    for c in range(32):
        if c in missing:     # no reading in that band
            continue
        f = [fig_vals[f"f_{k}_b{c:02d}_ghz"] for k in levels]
        ax.plot(v, f, "-o", ms=2, lw=0.8, color="C0" if c % 2 else "C1")
        if c % 4 == 0 or c == 31:
            ax.text(v[-1] + 0.01, f[-1], str(c), fontsize=6, va="center")
    ax.axhspan(2.88, 3.00, color="0.85", zorder=0, label="2.88 to 3.00 GHz (channels)")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_osc (GHz)")
    title = f"{corner}: {fig_vals['cover_low_ghz']:.3f} to {fig_vals['cover_high_ghz']:.3f} GHz"
    if "trap_c" in fig_vals:      # the bench's readings with the trapezoidal step's error taken out
        title += f", step error out (c {fig_vals['trap_c']:.2f})"
    if missing:
        title += f"\nno divider output in bands {missing[0]} to {missing[-1]}" if missing == list(range(missing[0], missing[-1] + 1)) \
            else f"\nno divider output in bands {missing}"
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=6, loc="upper left")
    ax.grid(lw=0.3)


def main():
    run, png, pairs = sys.argv[1], sys.argv[2], [a.split("=", 1) for a in sys.argv[3:]]
    if not pairs or any(len(p) != 2 for p in pairs):
        sys.exit(__doc__)
    fig, axs = plt.subplots(1, len(pairs), figsize=(3.6 * len(pairs), 4.0), dpi=80, sharey=True, squeeze=False)
    for ax, (corner, src) in zip(axs[0], pairs):
        panel(ax, src, corner)
    fig.suptitle(f"Tuning, 32 bands: {run}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    main()
