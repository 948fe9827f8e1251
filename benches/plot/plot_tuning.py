#!/usr/bin/env python3
"""Tuning curves of every band (f_osc against vctrl) from the figures benches/tuning.py printed (its static
points at the pump's window ends).

usage: python3 benches/plot/plot_tuning.py FIGURES.txt "RUN NAME" docs/tuning_tt.png
FIGURES.txt holds the bench's `name = number` lines (its stdout, or signoff's output of the run).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    src, run, png = sys.argv[1], sys.argv[2], sys.argv[3]
    fig_vals = {}
    for line in open(src):
        m = re.search(r"\b([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            fig_vals[m.group(1)] = float(m.group(2))
    # the window's ends (benches/tuning.py's static points); a middle point where the figures hold one
    levels = [k for k in ("lo", "mid", "hi") if f"vctrl_{k}_v" in fig_vals]
    v = [fig_vals[f"vctrl_{k}_v"] for k in levels]
    fig, ax = plt.subplots(figsize=(5.0, 4.2), dpi=80)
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
    title = f"Tuning, 32 bands: {run}"
    if missing:
        title += f"\nno divider output in bands {missing[0]} to {missing[-1]}" if missing == list(range(missing[0], missing[-1] + 1)) \
            else f"\nno divider output in bands {missing}"
    ax.set_title(title, fontsize=7)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    main()
