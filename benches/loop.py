#!/usr/bin/env python3
"""Loop bench: the whole transistor loop of lo_synth at one corner.

From preset codes (band, pump code, skew) with vctrl preset off lock by 300 ppm or more, the loop locks in
fractional mode on one channel of the L-band table; at T_STEP the reference takes a 0.5 ns phase step, and the
run goes on to T_STOP. A first, short run of the preset alone gives the divider's edges, so that the whole run
starts the reference with the divider edge at the lock point when the hold is released (see PRESETS). Prints freq_error_ppm (LO over the last 0.5 us), power_mw, the worst retime setup and
hold margins, vcp's minimum and maximum, the detector's re-arm margin, the transistor count and the CPU
seconds. Run by signoff as bench `loop` (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER) or by
hand with --behav to put behavioural stand-ins (benches/behav/NAME.sp) in place of some blocks.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.spice_raw import crossings, read_raw  # noqa: E402
from model.channels import F_REF, channel  # noqa: E402
from model.mash111 import mean_ratio  # noqa: E402

T_KICK = 0.1e-9      # a 0.2 ns current kick starts the oscillator
T_PRESET = 100e-9    # preset and hold released; the loop starts from vctrl = vmid
T_STEP = 1.2e-6      # reference phase step of STEP_S
STEP_S = 0.5e-9
T_STOP = 2.7e-6
WINDOW = 0.5e-6      # frequency error and power are read over the last WINDOW
POINTS_PER_CYCLE = 20  # maximum time step: 1/(POINTS_PER_CYCLE x 3.2 GHz); the loop corrects the
                       # oscillator's numerical frequency error, which the tuning bench (50) keeps small;
                       # edges hold the step below this most of the time (20, 24, 30: 10200, 11056,
                       # 12227 points for the same 102 ns of preset)

# Preset codes at each corner for the default channel LK (2 x 1470.080 MHz = 2940.16 MHz at the oscillator).
# The oscillator's band table (benches/vco_tune.sp, runs build/work/vco/out_{tt,ss,ff}2 of the release-1
# design, 50 points a cycle, vctrl at the window's bottom / middle / top) reads about 0.26 % higher than this
# deck's oscillator at 20 points a cycle (tt, band 14, vmid: 2.9474 GHz against 2.9398 GHz in
# build/work/ppc20), so the bands below are picked on the table less 0.26 %:
#   tt      band 14: 2.9265 / 2.9398 / 2.9558 GHz -> lock near vctrl 0.6 V;  start at vlo, about -1500 ppm
#   ss_hot  band 12: 2.9315 / 2.9424 / 2.9544 GHz -> lock near 0.52 V;       start at vmid, about +700 ppm
#   ff_cold band 16: 2.9241 / 2.9384 / 2.9553 GHz -> lock near 0.66 V;       start at vmid, about -600 ppm
# band: oscillator band (higher code, lower frequency); icp: pump code (Icp = (20 + icp) x I_unit / 8);
# preset: the filter's preset while held (1 vlo, 2 vmid, 3 vhi); sel: (sel_r, sel_d), chosen so that the
# skew's one-sided pulse swings vcp toward vmid (DR8): (0,1) swings it up, for a lock point below vmid;
PRESETS = {
    "tt": dict(band=14, icp=20, preset=1, sel=(0, 1), lock_ns=1.86),
    "ss_hot": dict(band=12, icp=20, preset=2, sel=(0, 1), lock_ns=2.21),
    "ff_cold": dict(band=16, icp=20, preset=2, sel=(1, 0), lock_ns=-1.61),
}

TT_HEADER = """* tt (stand-alone run)
.lib {m}/cornerMOSlv.lib mos_tt
.lib {m}/cornerRES.lib res_typ
.lib {m}/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
"""


def bits(value, n):
    return [(value >> k) & 1 for k in reversed(range(n))]


def ref_pwl(vdd, t_stop, first=0.5e-9, rise=20e-12):
    """144 MHz reference, 50 % duty, first rising edge at `first`, with a phase step of STEP_S at the first
    rising edge after T_STEP."""
    period = 1.0 / F_REF
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        t0 = first + k * period
        if t0 >= T_STEP:
            t0 += STEP_S
        if t0 + period > t_stop:
            break
        pts += [(t0, 0.0), (t0 + rise, vdd), (t0 + period / 2, vdd), (t0 + period / 2 + rise, 0.0)]
        k += 1
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def count_transistors(netlist_text, top):
    """Transistors under subckt `top`, expanded through the hierarchy (m counts as one instance)."""
    subckts, body = {}, None
    for line in netlist_text.splitlines():
        words = re.split(r"\s\$|;", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":  # the first definition of a name holds, as in ngspice
            body = subckts.setdefault(words[1].lower(), []) if words[1].lower() not in subckts else []
        elif key == ".ends":
            body = None
        elif body is not None and key.startswith("x"):
            master = [w for w in words[1:] if "=" not in w][-1].lower()
            body.append(master)
    memo = {}

    def count(name):
        if name in memo:
            return memo[name]
        if name.startswith("sg13_lv_") or name.startswith("sg13_hv_"):
            return 1
        memo[name] = sum(count(m) for m in subckts.get(name, []))
        return memo[name]

    return count(top.lower())


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def loop_transistors(cells_text):
    """Transistors of the loop deck: the leaf cells, the parents, and the kit cells they use."""
    text = cells_text + (ROOT / "cells/mmd.sp").read_text() + (ROOT / "cells/lo_synth.sp").read_text()
    return count_transistors(text + KIT_CELLS.read_text(), "lo_synth")


def drop_subckts(text, names):
    """Remove the definitions of the named subckts (replaced by behavioural stand-ins)."""
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
    return text


def build_deck(args, run_dir, corner, vdd, ref_first=0.5e-9, stop=None, raw="loop.raw"):
    chan = channel(args.channel)
    preset = PRESETS[corner]
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        header_text = Path(header).read_text()
    else:
        header_text = TT_HEADER.format(m=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    behav = [b for b in args.behav.split(",") if b]
    cells = Path(netlist).read_text() if netlist else "\n".join(
        (ROOT / "cells" / f"{c}.sp").read_text() for c in args.cells if c not in behav)
    if not netlist:  # by hand: the kit's standard cells, which signoff adds to its netlist itself
        cells += f"\n.include {KIT_CELLS}\n"
    cells = drop_subckts(cells, behav)
    (run_dir / "loop_cells.spice").write_text(cells)

    # the MASH 1-1-1 as RTL through d_cosim, compiled for this channel's fraction
    vvp = run_dir / "mash.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmash_cosim.FRAC={chan.frac}", "-o", str(vvp),
                    str(ROOT / "rtl/mash_cosim.sv"), str(ROOT / "rtl/mash111.sv")], check=True)

    b = bits(preset["band"], 5)
    c = bits(preset["icp"], 7)
    sel_r, sel_d = preset["sel"]
    lv = lambda x: f"{{vdd*{x}}}"  # noqa: E731
    tmax = 1.0 / (args.ppc * 3.2e9)
    deck = f"""* lo_synth loop bench: corner {corner}, channel {chan.name} ({chan.f_lo/1e6:.3f} MHz), band {preset['band']}, icp {preset['icp']}, skew ({sel_r},{sel_d})
{header_text}
.include {run_dir / 'loop_cells.spice'}
{''.join(f'.include {ROOT / "benches/behav" / (n + ".sp")}' + chr(10) for n in behav)}
{'' if 'mmd' in behav else '.include ' + str(ROOT / 'cells/mmd.sp')}
.include {ROOT / 'cells/lo_synth.sp'}
.include {ROOT / 'rf/coil.sp'}
.include {ROOT / 'rf/mixer_load.sp'}
.include {ROOT / 'benches/inc/mash_cosim.sp'}
vdd vdd 0 {{vdd}}
vss vss 0 0
vref ref 0 pwl({ref_pwl(vdd, T_STOP, ref_first)})
{''.join(f'vb{4-k} band{4-k} 0 {lv(v)}' + chr(10) for k, v in enumerate(b))}
{''.join(f'vi{6-k} icp{6-k} 0 {lv(v)}' + chr(10) for k, v in enumerate(c))}
vselr sel_r 0 {lv(sel_r)}
vseld sel_d 0 {lv(sel_d)}
ven en 0 {{vdd}}
* the filter preset (01 vlo, 10 vmid, 11 vhi) with the pump held until T_PRESET, then released (00)
vhold hold 0 pwl(0 {{vdd}} {T_PRESET:.4e} {{vdd}} {T_PRESET + 50e-12:.4e} 0)
vpr1 preset1 0 pwl(0 {lv(preset["preset"] >> 1)} {T_PRESET:.4e} {lv(preset["preset"] >> 1)} {T_PRESET + 50e-12:.4e} 0)
vpr0 preset0 0 pwl(0 {lv(preset["preset"] & 1)} {T_PRESET:.4e} {lv(preset["preset"] & 1)} {T_PRESET + 50e-12:.4e} 0)
* the MASH held in reset (word = 10) while preset, as the sequencer does; released with the pump
vrstn rst_n 0 pwl(0 0 {T_PRESET:.4e} 0 {T_PRESET + 50e-12:.4e} {{vdd}})
xmash mclk rst_n w3 w2 w1 w0 vdd vss mash_cosim
xsyn ref band4 band3 band2 band1 band0 icp6 icp5 icp4 icp3 icp2 icp1 icp0 hold sel_r sel_d
+ preset1 preset0 en w3 w2 w1 w0 vdd vss tank_p tank_n lo_p lo_n mclk fdiv vcp vctrl lo_synth
xcoil tank_p tank_n vdd coil
xmix lo_p lo_n mixer_load
ikick tank_p tank_n pulse(0 1m {T_KICK:.3e} 10p 10p 0.2n 1)
.options method=trap xtrtol=50
.tran {tmax:.4e} {stop or args.stop:.4e} 0 {tmax:.4e}
.save v(lo_p) v(lo_n) v(ref) v(fdiv) v(mclk) v(vcp) v(vctrl) v(w3) v(w2) v(w1) v(w0) v(xsyn.rck)
+ v(xsyn.up) v(xsyn.dn) v(tank_p) v(tank_n) i(vdd)
.control
set num_threads=1
set filetype=binary
{{control_run}}
write {run_dir / raw}
.endc
.end
"""
    path = run_dir / raw.replace(".raw", ".sp")
    # one run to the end: a `stop when` set for a first look before the step stays set after `resume` and
    # stopped the whole run at the step (docs/failures.md)
    deck = deck.replace("{control_run}", "run")
    path.write_text(deck)
    return path, chan, cells


def measure(raw, chan, vdd, cells_text):
    t = raw["time"]
    lo = raw["v(lo_p)"] - raw["v(lo_n)"]
    f_target = F_REF * mean_ratio(chan.frac)
    edges = crossings(t, lo, 0.0)
    if edges.size < 100 or t[-1] < T_STOP * 0.999:
        raise RuntimeError(f"LO did not run to the end: {edges.size} edges, last time {t[-1]:.3e}")
    fig = {}

    def f_over(a, b):
        e = edges[(edges >= a) & (edges <= b)]
        return (e.size - 1) / (e[-1] - e[0])

    fig["start_error_ppm"] = abs(f_over(T_PRESET - 40e-9, T_PRESET) / f_target - 1) * 1e6
    fig["freq_error_ppm"] = abs(f_over(T_STOP - WINDOW, T_STOP) / f_target - 1) * 1e6
    # lock time: the first 100 ns window after which every later window is within 50 ppm, before the step
    lock_at = None
    for a in np.arange(T_PRESET, T_STEP - 100e-9, 20e-9):
        errs = [abs(f_over(s, s + 100e-9) / f_target - 1) * 1e6 for s in np.arange(a, T_STEP - 100e-9, 20e-9)]
        if max(errs) < 50:
            lock_at = a + 100e-9
            break
    fig["lock_after_us"] = (lock_at - T_PRESET) * 1e6 if lock_at else float("nan")
    win = t >= T_STOP - WINDOW
    idd = -raw["i(vdd)"]
    fig["power_mw"] = float(np.trapezoid(idd[win], t[win]) / (t[win][-1] - t[win][0]) * vdd * 1e3)
    after = t >= T_PRESET + 200e-9
    fig["vcp_min_v"] = float(raw["v(vcp)"][after].min())
    fig["vcp_max_v"] = float(raw["v(vcp)"][after].max())
    # retime margins: each rck rising edge against the nearest word change before (setup) and after (hold)
    half = vdd / 2
    rck = crossings(t, raw["v(xsyn.rck)"], half)
    changes = np.sort(np.concatenate([np.concatenate([crossings(t, raw[f"v(w{k})"], half, r) for r in (True, False)])
                                      for k in range(4)]))
    setup, hold = [], []
    for e in rck[rck > T_PRESET + 200e-9]:
        before, later = changes[changes <= e], changes[changes > e]
        if before.size:
            setup.append(e - before[-1])
        if later.size:
            hold.append(later[0] - e)
    fig["retime_setup_ns"] = min(setup) * 1e9 if setup else float("nan")
    fig["retime_hold_ns"] = min(hold) * 1e9 if hold else float("nan")
    # re-arm: from the later of up/dn falling to the next reference rising edge
    ref_r = crossings(t, raw["v(ref)"], half)
    falls = np.sort(np.concatenate([crossings(t, raw["v(xsyn.up)"], half, False),
                                    crossings(t, raw["v(xsyn.dn)"], half, False)]))
    margins = []
    for r0, r1 in zip(ref_r[:-1], ref_r[1:]):
        if r0 < T_PRESET + 200e-9:
            continue
        f = falls[(falls > r0) & (falls < r1)]
        if f.size:
            margins.append(r1 - f[-1])
    fig["rearm_margin_ns"] = min(margins) * 1e9 if margins else float("nan")
    fig["transistors"] = loop_transistors(cells_text)
    return fig


def run_ngspice(deck, run_dir):
    """Run one deck in the run folder; False (with the reason on stderr) if ngspice failed or complained."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        res = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=env, stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    bad = [line for line in log.splitlines() if re.search(r"(?i)\berror\b|failed to load|cannot open|has already run", line)]
    raw = deck.with_suffix(".raw")
    if bad or res.returncode != 0 or not raw.exists():
        print(f"loop bench: ngspice failed on {deck.name} (exit {res.returncode}); see {log_path}", file=sys.stderr)
        for line in bad[:10]:
            print("  " + line, file=sys.stderr)
        return False
    return True


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", default=os.environ.get("LO_CHANNEL", "LK"))
    ap.add_argument("--behav", default="", help="comma-separated blocks replaced by benches/behav/NAME.sp")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/work/loop"))
    ap.add_argument("--stop", type=float, default=T_STOP, help="stop time (development; the bench runs to T_STOP)")
    ap.add_argument("--ppc", type=int, default=POINTS_PER_CYCLE, help="time points a cycle at 3.2 GHz")
    ap.add_argument("--cells", default="bias_beta,pfd_sr,cp,lpf,vco,div2_cml,lo_buf,cml2cmos,tspc23,mmd_ext,retime")
    args = ap.parse_args()
    args.cells = args.cells.split(",")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(args.dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    # pass 1: the preset alone, for the divider's edges
    deck, chan, cells = build_deck(args, run_dir, corner, vdd, stop=T_PRESET + 2e-9, raw="preset.raw")
    if not run_ngspice(deck, run_dir):
        return 1
    pre = read_raw(run_dir / "preset.raw")
    edges = crossings(pre["time"], pre["v(fdiv)"], vdd / 2)
    edges = edges[edges > T_PRESET - 60e-9]
    if edges.size < 4:
        print(f"loop bench: the divider gave {edges.size} edges in the preset's last 60 ns", file=sys.stderr)
        return 1
    period = float(np.mean(np.diff(edges)))
    first_after = edges[-1] + period * max(1, int(np.ceil((T_PRESET + 1e-9 - edges[-1]) / period)))
    ref_first = (first_after - PRESETS[corner]["lock_ns"] * 1e-9) % (1.0 / F_REF)
    ref_first += 0.0 if ref_first > 0.2e-9 else 1.0 / F_REF
    # pass 2: the whole run
    deck, chan, cells = build_deck(args, run_dir, corner, vdd, ref_first=ref_first)
    if not run_ngspice(deck, run_dir):
        return 1
    fig = measure(read_raw(run_dir / "loop.raw"), chan, vdd, cells)
    fig["ref_first_ns"] = ref_first * 1e9
    fig["cpu_s"] = sum(os.times()[2:4])
    print(f"loop: corner {corner}, channel {chan.name}, behavioural: {args.behav or 'none'}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if fig["start_error_ppm"] < 300:
        print("loop bench: the preset start is less than 300 ppm off lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
