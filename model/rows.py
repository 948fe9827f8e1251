"""The model's rows from one corner's measured blocks: `name = number` lines for signoff.

    python3 -m model.rows BLOCKS.json [--channels LA,LK,LW] [--seed 1] [--json OUT]

- bw_min_mhz, bw_max_mhz, pm_min_deg: the linear loop of every band after the DR3 trim, at 13 lock points
  across the middle half of the pump's window, each with the code the logic sets there (model/linear.py);
- jitter_ps: 10 kHz to 10 MHz at the LO, fractional, worst channel (model/noise.py);
- inband_delta_db: in-band at 100 kHz, fractional with the skew of DR8 against integer mode at (1,1), worst
  channel; fold_cut_db: fractional with skew off at (1,1) against skew on, least over the channels; the
  in-band levels of the four cases (integer (0,0) among them) printed beside;
- vcp_margin_v: the least distance of vcp's locked excursion from the pump's window over the channels, each
  in the skew DR8 gives it (negative: a channel leaves the window);
- the figures beside them: trim codes and saturated bands (DR3), vcp's extremes over the channels' locked
  runs against the pump's window (DR8), the oscillator law's fit, the jitter's parts.
The lock time and channels_locked come from the logic's harness (the logic closed around model/plant.py),
not from here. Exits non-zero when a figure cannot be made (a band with no crossover, a channel no band
holds, a file that does not load).
"""

import argparse
import json
import sys
import time

import numpy as np

from . import linear, noise
from .blocks import Blocks
from .channels import CHANNELS, channel
from .core import Core
from .linear import F_REF
from .mash111 import mean_ratio
from .osc import Oscillator


def rows(blocks, channels=CHANNELS, seed=1, **kw):
    """Every figure of the model's rows as a dict (name: number)."""
    t0 = time.process_time()
    out = {}
    core = Core(blocks)
    for ch in channels:             # a channel no band holds fails here, before the bands' linear loops
        noise.choose_band(core, 2 * F_REF * mean_ratio(ch.frac))
    lin, tab = linear.rows(blocks)
    out.update(lin)
    nz, per, (i11, i00) = noise.rows(blocks, channels, seed=seed, **kw)
    out.update(nz)
    w_lo, w_hi = blocks.osc.vctrl_min, blocks.osc.vctrl_max
    out["vcp_margin_v"] = min(min(on["vcp_min"] - w_lo, w_hi - on["vcp_max"]) for _, on, _ in per)
    out["law_fit_ppm"] = Oscillator(blocks.osc).law_fit() * 1e6
    out["channels_run"] = len(per)
    out["model_cpu_s"] = time.process_time() - t0
    return out, tab, per


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("blocks", help="blocks.json (model/blocks.py's schema)")
    ap.add_argument("--channels", default="", help="comma-separated names (default: LA..LW)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--json", default="", help="also write every figure and the per-band table here")
    a = ap.parse_args(argv)
    try:
        blocks = Blocks.load(a.blocks)
        chans = [channel(c) for c in a.channels.split(",")] if a.channels else list(CHANNELS)
        out, tab, per = rows(blocks, chans, seed=a.seed)
    except (OSError, KeyError, ValueError, TypeError) as exc:
        print(f"model rows: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"model rows: corner {blocks.corner}, {len(chans)} channels, blocks {a.blocks}")
    for r in tab:
        pts = "; ".join(f"v {p['v']:.3f} {p['skew']} code {p['code']}{' (half)' if p['outer'] else ''} "
                        f"fc {p['fc'] / 1e6:.3f} MHz pm {p['pm']:.1f} Kvco {p['kvco'] / 1e6:.1f} MHz/V"
                        for p in r["points"])
        fc = [p["fc"] / 1e6 for p in r["sweep"]]
        print(f"band {r['band']:2d}: table code {r['code']:3d}{' SATURATED' if r['saturated'] else ''}, "
              f"{len(fc)} lock points fc {min(fc):.3f}..{max(fc):.3f} MHz pm {min(p['pm'] for p in r['sweep']):.1f}: "
              f"{pts}")
    for ch, on, off in per:
        print(f"channel {ch.name}: band {on['band']} code {on['code']} skew {on['skew']} vctrl {on['v_lock']:.3f} V, "
              f"jitter {on['jitter_ps']:.3f} ps, in-band {on['inband_dbc']:.1f} dBc/Hz (skew off "
              f"{off['inband_dbc']:.1f}), vcp {on['vcp_min']:.3f}..{on['vcp_max']:.3f} V")
    bad = [k for k, v in out.items() if not np.isfinite(v)]
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if a.json:
        with open(a.json, "w") as fh:
            json.dump({"rows": out, "bands": tab}, fh, indent=1, default=float)
    if bad:
        print(f"model rows: FAILED: no figure for {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
