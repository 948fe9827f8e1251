"""Plots of the model at one corner: per-band loop after trim, the LO's noise at one channel, the step.

    python3 -m model.plot BLOCKS.json OUT_DIR [--channel LK]

Writes OUT_DIR/model_bands_{corner}.png (crossover and margin of every band at the three lock points),
model_noise_{corner}.png (the LO's time-jitter PSD of the channel, fractional with the skew of DR8, by source,
the oscillator's frequency noise among them, and fractional with skew off at (1,1)), model_step_{corner}.png
(the 0.5 ns reference step: the edge-by-edge loop, less the same run with no step, and the linear loop). The
title names the blocks file.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import linear, noise, step  # noqa: E402
from .blocks import Blocks  # noqa: E402
from .channels import F_REF, channel  # noqa: E402
from .core import Core  # noqa: E402
from .mash111 import mash_words, mean_ratio  # noqa: E402


LABELS = {"osc": "oscillator", "fm": "oscillator FM: gate bias, filter resistors"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("blocks")
    ap.add_argument("out")
    ap.add_argument("--channel", default="LK")
    a = ap.parse_args(argv)
    b = Blocks.load(a.blocks)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    core = Core(b)
    ch = channel(a.channel)
    src = f"{Path(a.blocks).name} ({b.corner})"

    _, tab = linear.rows(b)
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for k, lbl in enumerate(("w_lo + q", "middle", "w_hi - q")):
        ax[0].plot([r["band"] for r in tab], [r["points"][k]["fc"] / 1e6 for r in tab], ".-", label=lbl)
        ax[1].plot([r["band"] for r in tab], [r["points"][k]["pm"] for r in tab], ".-")
    ax[0].axhspan(0.75, 1.25, color="g", alpha=0.1)
    ax[1].axhline(50, color="r", lw=0.8)
    ax[0].set_ylabel("crossover (MHz)")
    ax[1].set_ylabel("phase margin (deg)")
    ax[1].set_xlabel("band (after trim)")
    ax[0].legend(fontsize=7)
    ax[0].set_title(f"linear loop per band: {src}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"model_bands_{b.corner}.png", dpi=90)

    f_t = 2 * F_REF * mean_ratio(ch.frac)
    w = mash_words(ch.frac, noise.N_SETTLE + noise.N_RUN)
    on = noise.case(core, f_t, w, "auto")
    off = noise.case(core, f_t, w, (1, 1), band=on["band"], code=on["code"])
    f = on["f"]
    dev, _ = noise.device_psd(core, on["band"], on["code"], on["skew"], on["v_lock"], f)
    s_run = on["s_total"] - sum(dev.values())
    fig, ax = plt.subplots(figsize=(6, 4))
    to_dbc = lambda s: noise.lo_dbc(s, f_t / 2)  # noqa: E731
    ax.semilogx(f, to_dbc(on["s_total"]), "k", lw=1.2, label=f"total, skew {on['skew']}: {on['jitter_ps']:.2f} ps")
    for k, s in list(dev.items()) + [("MASH, folding (run)", s_run)]:
        ax.semilogx(f, to_dbc(s), lw=0.8, label=LABELS.get(k, k))
    ax.semilogx(off["f"], to_dbc(off["s_total"]), "r--", lw=0.8,
                label=f"total, skew off (1,1): {off['jitter_ps']:.2f} ps")
    ax.set_xlim(1e4, 3e7)
    ax.set_ylim(-170, -80)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at the LO (dBc/Hz)")
    ax.legend(fontsize=7)
    ax.set_title(f"{ch.name}, band {on['band']}, code {on['code']}: {src}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"model_noise_{b.corner}.png", dpi=90)

    sel = tuple(int(c) for c in on["skew"])
    r = step.step_response(b, ch, on["band"], on["code"], sel, clean=True, core=core)
    t = r["t"]
    tl = t[(t > 0) & (t < 3e-6)]
    el = linear.step_error_linear(core, on["band"], on["code"], on["skew"], on["v_lock"], tl)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(t * 1e6, r["e"] * 1e9, lw=1, label="edge by edge: t_div - t_ref (less the run with no step)")
    ax.plot(t * 1e6, -r["eps"] * 1e9, lw=1, label="edge by edge: -(LO phase against the reference)")
    ax.plot(tl * 1e6, el * 1e9, "--", label="linear loop")
    ax.set_xlim(-0.3, 3)
    ax.set_xlabel("time from the step (us)")
    ax.set_ylabel("phase error change (ns)")
    ax.legend(fontsize=7)
    ax.set_title(f"0.5 ns reference step, {ch.name}, skew {on['skew']}: {src}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / f"model_step_{b.corner}.png", dpi=90)
    print(f"plots of {src} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
