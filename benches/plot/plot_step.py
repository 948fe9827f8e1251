#!/usr/bin/env python3
"""The 0.5 ns reference phase step at each corner: the loop bench's settling run against the model on the blocks
the same bench measured (model_agreement), from the step_response.csv each loop bench run writes.

    python3 benches/plot/plot_step.py "name of the run" doc/step_agreement.png CORNER=RUN_FOLDER/step_response.csv ...
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) < 3 or any("=" not in a for a in argv[2:]):
        sys.exit(__doc__)
    name, png, pairs = argv[0], argv[1], [a.split("=", 1) for a in argv[2:]]
    fig, axs = plt.subplots(1, len(pairs), figsize=(3.4 * len(pairs), 3.2), sharey=True, squeeze=False)
    for ax, (corner, path) in zip(axs[0], pairs):
        d = np.loadtxt(path, delimiter=",", comments="#")
        t, tr, mo = d[:, 0], d[:, 1], d[:, 2]
        ax.plot(t, tr, lw=0.8, label="settling run (transistor detector, pump, filter)")
        ax.plot(t, mo, lw=1.0, ls="--", label="model, the bench's own blocks")
        ax.set_xlim(-0.3, t.max())
        ax.set_title(corner, fontsize=8)
        ax.set_xlabel("time from the step (us)")
        ax.grid(lw=0.3)
    axs[0][0].set_ylabel("LO phase against the reference (ns)")
    axs[0][0].legend(fontsize=6)
    fig.suptitle(f"0.5 ns reference step: {name}", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
