#!/usr/bin/env python3
"""plot_div2_sense: the divide-by-two's least swing that divides against frequency, with the tank's least swing,
at each corner, from the printed figures of benches/div2_sense.py (RV1).

Usage: python3 benches/design/plot_div2_sense.py OUT.png CORNER=FILE [CORNER=FILE ...]
Each FILE holds one run's `name = number` lines (the bench's standard output).
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def figures(path):
    return {k: float(v) for k, v in re.findall(r"^([\w.]+) = ([-+0-9.eE]+)\s*$", open(path).read(), re.M)}


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    out = sys.argv[1]
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for arg, color in zip(sys.argv[2:], ("tab:blue", "tab:red", "tab:green")):
        corner, path = arg.split("=", 1)
        d = figures(path)
        pts = sorted((float(m.group(1)), v) for k, v in d.items()
                     if (m := re.match(r"div2_min_swing_mv_([0-9.]+)ghz$", k)))
        if not pts or "tank_min_swing_mv" not in d:
            sys.exit(f"{path}: no div2_sense figures")
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", color=color, label=f"{corner}: divides above")
        ax.axhline(d["tank_min_swing_mv"], color=color, ls="--", label=f"{corner}: tank's least swing")
    ax.set_xlabel("input frequency (GHz)")
    ax.set_ylabel("differential swing, peak-to-peak (mV)")
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("div2_cml: least tank swing that divides (benches/div2_sense.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
