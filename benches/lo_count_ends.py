#!/usr/bin/env python3
"""lo_count_ends: lo_count on the chain's own ck at the two ends of the tuning range, the tuning bench's end runs
alone (benches/tuning.py, stage 2), for corners where the whole tuning bench is too long to run.

Band 0 at vdd - 0.29 V gives the highest ck and band 31 at 0.30 V the lowest. lo_count is enabled after the
chain has started and its outputs are read 3/4 of a ck period after each ck rising edge; every read that does not
step the count by one (modulo 16) is an error, and a run without ck counts its whole window as errors. Each run
stops on its count of tank cycles. Prints lo_count_errors, the ck frequency of each run and the minutes of each.

The MMD is replaced by its clock pin's load (10 fF, as benches/div2_sense.py). With the MMD on ck the chain's
operating point does not converge at ss_cold: cml2cmos is self-biased, so ck rests at its trip point (0.58 V)
and the MMD's TSPC stages sit half switched.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.lib import chain_fit  # noqa: E402
from benches.lib.spice_raw import read_raw  # noqa: E402
from benches.tuning import (F_TOP_TT, BAND_STEP, LC_SKIP, N_LC, N_SET, P_FIX, PTS_CYCLE, T_START,  # noqa: E402
                            F_LOW_SHARE, V_HI_BELOW_VDD, V_LO, fill, lo_count_errors, lookup_sources, rising)

CELLS = ("bias_beta", "lpf", "vco", "div2_cml", "lo_buf", "cml2cmos", "lo_count")
MMD_PIN = "cmmd ck 0 10f\nrfdiv fdiv 0 1meg"

# The band array moves with cap_cmim (wcs lower, bcs higher): the tuning bench's corner factors by capacitance.
CAP_F = {"wcs": 0.95, "bcs": 1.06}
CORNER_CAP = {"tt": None, "ss_hot": "wcs", "ff_cold": "bcs", "ss_cold": "wcs", "ff_hot_low": "bcs",
              "ss_hot_bcs": "bcs", "ff_cold_wcs": "wcs"}


def f_top(code, corner):
    return F_TOP_TT * CAP_F.get(CORNER_CAP.get(corner), 1.0) * BAND_STEP ** code


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/work/lo_count_ends" / corner)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("lo_count_ends: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed (run through signoff)")
    ntext = Path(netlist).read_text().lower()
    missing = [c for c in CELLS if f".subckt {c} " not in ntext]
    if missing:
        sys.exit(f"lo_count_ends: cells missing from the bench's netlist: {', '.join(missing)}")
    keys = dict(HEADER=header, NETLIST=netlist, ROOT=ROOT)

    # the chain with the MMD's pin load in place of the MMD
    chain = (ROOT / "benches/lib/tuning_chain.sp").read_text()
    mmd_line = "xmmd ck p3 p2 p1 p0 vdd 0 fdiv mmd"
    if mmd_line not in chain:
        raise RuntimeError(f"benches/lib/tuning_chain.sp has no line '{mmd_line}' to replace")
    (run_dir / "chain.sp").write_text(chain.replace(mmd_line, MMD_PIN))

    # run length as the tuning bench's end runs
    save = "v(ck) v(stp) " + " ".join(f"v(g{k})" for k in range(7, -1, -1))
    lc_on = "xlc ck len vdd 0 g7 g6 g5 g4 g3 g2 g1 g0 lo_count"
    n_fd = int(np.ceil((LC_SKIP + N_LC + 4) / P_FIX)) + 1
    n_ck = (n_fd + 1) * P_FIX + 4

    out = {}
    errors = 0
    for name, code, vc in (("top", 0, vdd - V_HI_BELOW_VDD), ("bottom", 31, V_LO)):
        t_en = T_START + N_SET / f_top(code, corner)
        f_ck = 0.5 * F_LOW_SHARE * f_top(code, corner)
        tmax = 1.0 / (PTS_CYCLE * 1.03 * f_top(code, corner))
        deck = run_dir / f"lo_count_{name}.sp"
        deck.write_text(fill("tuning_seq.sp", CODE=code, VCTRL=f"{vc:.4f}", TSEQ=f"{t_en:.6e}",
                             TSTOP=f"{1.3 * (t_en + (LC_SKIP + N_LC + 4 + 2 * P_FIX) / f_ck):.6e}",
                             TMAX=f"{tmax:.4e}", CNTSTOP=f"{n_fd + 0.5}", CKSTOP=n_ck,
                             RAW=f"lc_{name}.raw", LOCOUNT=lc_on, SAVE=save,
                             LOOKUP=lookup_sources([P_FIX], vdd), **keys)
                     .replace(f".include {ROOT}/cells/mmd.sp\n", "")
                     .replace(f"{ROOT}/benches/lib/tuning_chain.sp", str(run_dir / "chain.sp")))
        start = time.time()
        chain_fit.run_ngspice(deck, run_dir / f"lo_count_{name}.log")
        minutes = (time.time() - start) / 60

        raw = read_raw(run_dir / f"lc_{name}.raw")
        t = raw["time"]
        ck = rising(t, raw["v(ck)"], vdd / 2)
        try:
            err, _ = lo_count_errors(raw, t_en, vdd)
        except RuntimeError as why:
            print(f"lo_count_ends: {name} band: {why}; {N_LC} errors", file=sys.stderr)
            err = N_LC
        ck = ck[ck > t_en]
        errors += err
        out[f"lo_count_errors_{name}"] = err
        out[f"lo_count_f_ck_{name}_ghz"] = (ck.size - 1) / (ck[-1] - ck[0]) / 1e9 if ck.size > 1 else 0.0
        out[f"sim_minutes_{name}"] = minutes

    out["lo_count_cycles_judged"] = 2 * N_LC
    out["lo_count_errors"] = errors
    for key, value in out.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, IndexError) as exc:
        print(f"lo_count_ends: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
