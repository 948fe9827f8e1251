#!/usr/bin/env python3
"""The oscillator's frequency against seeded noise on its varactors' gate bias, beside the model's term.

    python3 benches/design/gate_fm.py [--dir build/gate_fm] [--vctrl 0.57] [--scale 2000]

The chain of benches/model.py (band 16, vctrl through the filter's network) runs once with two seeded
trrandom currents, into vga and into vgb, held for HOLD each. They are sized from the gate bias's own .noise
(benches/lib/model_gatenoise.sp) at 1 MHz, times --scale so that the frequency moves well above the time
step's noise. The gate means and the frequency are read in BLOCK-long blocks. The model's term predicts the
frequency's variance as K_A^2 var(v_A) + K_B^2 var(v_B) + 2 K_A K_B cov(v_A, v_B) with the gains that
measure_gate_gain reads statically (three more runs). A regression of the blocks' frequency on the blocks'
gate means gives the gains the running oscillator shows.

The corner comes as for benches/model.py: tt from the kit, else SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_CORNER and SIGNOFF_VDD.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from benches import model as mb  # noqa: E402
from benches.lib import chain_fit  # noqa: E402
from benches.lib.spice_raw import read_raw  # noqa: E402

BAND = 16
HOLD = 20e-9             # each random current's hold time
BLOCK = 10e-9
T_SKIP = 60e-9           # start-up and the gates' settling after it
T_STOP = 460e-9
SEED = 11


def noisy_run(run_dir, header, netlist, vctrl, sigma_a, sigma_b):
    extra = (f"itra 0 xosc.vga dc 0 trrandom(2 {HOLD:.3e} 0 {sigma_a:.4e} 0)\n"
             f"itrb 0 xosc.vgb dc 0 trrandom(2 {HOLD:.3e} 0 {sigma_b:.4e} 0)\n"
             f".options seed={SEED}\n")
    body = mb.osc_body(BAND, chain_fit.FILTER.format(vctrl=f"{vctrl:.5f}"), extra)
    tmax = chain_fit._tmax(BAND)
    ctl = [f"tran {tmax:.4e} {T_STOP:.4e} 0 {tmax:.4e}",
           "write gate_fm.raw v(tank_p) v(tank_n) v(xosc.vga1) v(xosc.vga2) v(xosc.vgb1) v(xosc.vgb2)"]
    deck = chain_fit._deck(header, netlist, body, "\n".join(ctl), "* gate_fm: seeded noise on the gate bias")
    mb.run_deck(run_dir, "gate_fm", deck.replace(".include " + str(ROOT / "cells/mmd.sp") + "\n", ""))
    return read_raw(run_dir / "gate_fm.raw")


def blocks_of(raw):
    """Per BLOCK from T_SKIP: the frequency (whole cycles) and the two groups' mean gate voltages."""
    t = raw["time"]
    e = mb.crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)
    va = (raw["v(xosc.vga1)"] + raw["v(xosc.vga2)"]) / 2
    vb = (raw["v(xosc.vgb1)"] + raw["v(xosc.vgb2)"]) / 2
    rows = []
    for a in np.arange(T_SKIP, T_STOP - BLOCK + 1e-15, BLOCK):
        ee = e[(e >= a) & (e < a + BLOCK)]
        m = (t >= ee[0]) & (t <= ee[-1])
        span = ee[-1] - ee[0]
        rows.append([(ee.size - 1) / span, np.trapezoid(va[m], t[m]) / span, np.trapezoid(vb[m], t[m]) / span])
    return np.array(rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default="build/gate_fm")
    ap.add_argument("--vctrl", type=float, default=None, help="default: the pump window's middle")
    ap.add_argument("--scale", type=float, default=2000.0)
    a = ap.parse_args()
    run_dir = Path(a.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    corner, vdd, temp, header, netlist = mb.corner_inputs(run_dir)
    lo, hi = mb.window(vdd)
    v = (lo + hi) / 2 if a.vctrl is None else a.vctrl

    # sources sized from the bias's own noise at 1 MHz: a held Gaussian of sigma over HOLD has 2 sigma^2 HOLD
    # A^2/Hz below 1 / HOLD, and each node's low-frequency impedance turns the .noise voltage into a current
    psd, _, _ = mb.measure_gate_noise(run_dir, header, netlist, vdd, BAND, v)
    s_a = np.interp(1e6, *np.array(psd["a"]).T)
    s_b = np.interp(1e6, *np.array(psd["b"]).T)
    r_a, r_b = 1.33e3, 1.33e3 + 4.5e3
    sigma_a = a.scale * np.sqrt(s_a / (2 * HOLD)) / r_a
    sigma_b = a.scale * np.sqrt(s_b / (2 * HOLD)) / r_b

    (k_a, k_b), = [g[1:] for g in mb.measure_gate_gain(run_dir, header, netlist, vdd, BAND, [v])]
    rows = blocks_of(noisy_run(run_dir, header, netlist, v, sigma_a, sigma_b))
    # the start-up's tail (the gates' mean and vctrl still settling) as a line through each column
    k = np.arange(len(rows))
    x = rows - np.array([np.polyval(np.polyfit(k, c, 1), k) for c in rows.T]).T
    cov = np.cov(x[:, 1:].T)
    predicted = k_a ** 2 * cov[0, 0] + k_b ** 2 * cov[1, 1] + 2 * k_a * k_b * cov[0, 1]
    measured = np.var(x[:, 0], ddof=1)
    fit = np.linalg.lstsq(x[:, 1:], x[:, 0], rcond=None)[0]
    print(f"gate_fm: corner {corner}, band {BAND}, vctrl {v:.3f} V, {len(rows)} blocks of {BLOCK * 1e9:.0f} ns, "
          f"seed {SEED}, sources x{a.scale:g} of .noise at 1 MHz ({sigma_a * 1e6:.2f} / {sigma_b * 1e6:.2f} uA)")
    print(f"gate_rms_mv_a = {np.sqrt(cov[0, 0]) * 1e3:.4g}")
    print(f"gate_rms_mv_b = {np.sqrt(cov[1, 1]) * 1e3:.4g}")
    print(f"gate_corr = {cov[0, 1] / np.sqrt(cov[0, 0] * cov[1, 1]):.4g}")
    print(f"kvga_static_mhz_per_v = {k_a / 1e6:.4g}")
    print(f"kvgb_static_mhz_per_v = {k_b / 1e6:.4g}")
    print(f"kvga_fit_mhz_per_v = {fit[0] / 1e6:.4g}")
    print(f"kvgb_fit_mhz_per_v = {fit[1] / 1e6:.4g}")
    print(f"f_rms_khz_measured = {np.sqrt(measured) / 1e3:.4g}")
    print(f"f_rms_khz_model = {np.sqrt(predicted) / 1e3:.4g}")
    print(f"model_over_measured = {np.sqrt(predicted / measured):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
