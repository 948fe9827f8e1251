"""The oscillator and divider chain measured at one corner, for the benches that need its figures.

Static tuning curves (RV10): each (band, vctrl) point is its own operating point with vctrl a DC source, then a
short transient from a kick; the frequency is read from the tank's zero crossings once the oscillator and the
varactors' AC-coupled gate bias have settled, never right after a step of vctrl. The chain as built around the
tank: bias_beta, vco + coil, div2_cml (I into lo_buf and the mixer's input, Q into cml2cmos), ck loaded by the
divider's clock pin; `chain()` adds the multi-modulus divider at a fixed ratio and reads its delay from ck to
fdiv, and the varactors' capacitance at vctrl under oscillation (a slow 20 mV ramp of vctrl, its average
current over whole cycles).

Used by benches/loop.py (the settling run's behavioural oscillator and divider are fitted to these figures at
the same corner, in the same bench run) and by benches/tuning.py. Each call writes one deck in its run folder
and runs ngspice once, one thread.
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches.lib.spice_raw import crossings, read_raw
from benches.lib.trap_error import MIN_CROSSINGS, step_term

ROOT = Path(__file__).resolve().parents[2]
PTS_CYCLE = 50        # time points an oscillator cycle at the band's top (trap): 20 reads about 0.26 % low
T_SETTLE = 12e-9      # start-up of the oscillator before the frequency is read (settled to 0.03 % by 10 ns at tt)
T_READ = 12e-9        # the frequency is averaged over this long, whole cycles
T_RAMP = 30e-9        # chain(): vctrl ramps by V_RAMP and back, each over this long, after the frequency's window: slow against the
                      # varactors' gate bias (21 kOhm on about 1.8 pF), as the loop moves vctrl (a 10 ns ramp reads 1.0 pF,
                      # 30 ns 1.85 pF at band 14, 0.45 V, tt; a 20 MHz tone 1.94 pF at 0.6 V: benches/design/loop_ac.py)
V_RAMP = 0.02
F_TOP_TT = 3.25e9     # band 0's top at tt, for the time step only (one band is about 0.56 % lower)

# vctrl as the loop drives it: a DC source on the filter's input (cells/lpf.sp, released), so the varactors see
# the filter's network at vctrl (R3 and C3: the tank's second harmonic on vctrl moves the frequency by about
# 600 ppm at band 14 against an ideal source, RV11); or, for the capacitance ramp, the source on vctrl itself
FILTER = """\
vvc  vset 0 {vctrl}
xlpf vset 0 0 vlo vmid vhi vdd 0 vctrl lpf
"""
DIRECT = """\
vvc  vctrl 0 {vctrl}
"""
CHAIN = """\
vsup vdd 0 {{vdd}}
ven  en  0 {{vdd}}
vb4 band4 0 {{vdd*b4}}
vb3 band3 0 {{vdd*b3}}
vb2 band2 0 {{vdd*b2}}
vb1 band1 0 {{vdd*b1}}
vb0 band0 0 {{vdd*b0}}
xbias vdd 0 en nbias pbias ncas pcas vlo vmid vhi bias_beta
xosc tank_p tank_n vctrl band4 band3 band2 band1 band0 en nbias vdd 0 vco
xl   tank_p tank_n vdd coil
xd2  tank_p tank_n nbias vdd 0 i_p i_n q_p q_n div2_cml
xbuf i_p i_n nbias vdd 0 lo_p lo_n lo_buf
xmix lo_p lo_n mixer_load
xc2c q_p q_n nbias vdd 0 ck cml2cmos
* start-up: a 0.1 ns, 1 mA kick across the tank; the divide-by-two's balanced state is a solution of its
* symmetric netlist, so a 10 uA kick into one latch output starts it (as benches/lib/tuning_chain.sp)
ikick tank_n tank_p pulse(0 1m 0.2n 20p 20p 100p)
ikd2 0 i_p pulse(0 10u 0.3n 20p 20p 100p)
"""


class NoDivision(RuntimeError):
    """The divider chain gave no output to count (RV1: the divide-by-two does not toggle on the tank's swing)."""


def _bits(code):
    return "\n".join(f".param b{k}={(code >> k) & 1}" for k in range(5))


def _deck(header, netlist, body, control, title, options=""):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT / 'cells/mmd.sp'}
.include {ROOT / 'rf/coil.sp'}
.include {ROOT / 'rf/mixer_load.sp'}
{body}
.options method=trap maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 xtrtol=7 {options}
.control
set num_threads=1
{control}
.endc
.end
"""


def run_ngspice(deck, log):
    """Run one deck in its own folder (the kit's .spiceinit beside it); raise with the reason if it failed."""
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (deck.parent / ".spiceinit").write_text(spiceinit.read_text())
    with open(log, "w") as out:
        res = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)\berror\b|timestep too small|failed to load|cannot open", line)
           and "no error" not in line.lower()]
    if res.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {deck.name}: exit {res.returncode}; {bad[:5]}; see {log}")


def _tmax(code, corner_scale=1.1):
    """Maximum time step: PTS_CYCLE points a cycle at the band's top, with 10 % (and the corner) to spare."""
    return 1.0 / (PTS_CYCLE * F_TOP_TT * 0.9944 ** code * corner_scale)


def _freq(t, vd, a, b):
    """Oscillator frequency from the tank's rising zero crossings in [a, b], whole cycles."""
    e = crossings(t, vd, 0.0)
    e = e[(e >= a) & (e <= b)]
    if e.size < MIN_CROSSINGS:
        raise RuntimeError(f"the tank gave {e.size} cycles in {a * 1e9:.1f}..{b * 1e9:.1f} ns: no oscillation")
    return (e.size - 1) / (e[-1] - e[0]), e


def curves(run_dir, header, netlist, points, tag="osc", ppc=PTS_CYCLE, t_settle=T_SETTLE, t_read=T_READ,
           step_terms=False, tmax=None, trtol=None, vdd=None, read_vctrl=False):
    """f_osc (Hz) at each (band, vctrl) of `points`: one deck, one operating point and transient a point.
    Returns (frequencies, ladder) with ladder = (vlo, vmid, vhi) of bias_beta at this corner. `ppc` caps the
    time step (points a cycle); the truncation control may take fewer. `t_settle` and `t_read` shorten the
    transient for a bench that has measured its own (benches/tuning.py). With step_terms, also the trapezoidal
    rule's term e of each reading from its own time points (benches/lib/trap_error.py). `tmax` and `trtol` set
    the cap and the truncation control of another deck, to read a point at that deck's own step. With `vdd`
    given, each point sets the band and vctrl sources by alter instead of reloading the deck: the same
    operating point and readings (checked to the last digit at tt), about 0.7 s less a point. With read_vctrl,
    also vctrl's mean over the same cycles: the oscillator's start-up pumps charge onto C3 through the varactors,
    and vctrl stands about 4 mV above its source while the frequency is read (tt, 6 + 6 ns)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    body = ".param code=0 vc=0.6\n" + "\n".join(
        f".param b{k}={{floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)})}}" for k in range(5)) + "\n"
    body += CHAIN.format() + FILTER.format(vctrl="{vc}") + "cck ck 0 10f       ; the divider's clock pin (tspc23 first stage) and its wire\n"
    ctl = []
    for i, (code, vc) in enumerate(points):
        cap = tmax or _tmax(code) * PTS_CYCLE / ppc
        if vdd is None:
            ctl += [f"alterparam code={code}", f"alterparam vc={vc:.5f}", "reset"]
        else:
            ctl += [f"alter vb{k} dc={vdd * ((code >> k) & 1):g}" for k in range(5)] + [f"alter vvc dc={vc:.5f}"]
        ctl += [f"tran {cap:.4e} {t_settle + t_read:.4e} 0 {cap:.4e}",
                f"write {tag}_{i:03d}.raw v(tank_p) v(tank_n) v(vlo) v(vmid) v(vhi) v(vctrl)", "destroy all"]
    deck = run_dir / f"{tag}.sp"
    deck.write_text(_deck(header, netlist, body, "\n".join(ctl), f"* {tag}: oscillator static tuning points",
                          f"trtol={trtol}" if trtol else ""))
    for f in run_dir.glob(f"{tag}_*.raw"):
        f.unlink()
    run_ngspice(deck, run_dir / f"{tag}.log")
    out, terms, vmean, ladder = [], [], [], None
    for i, (code, vc) in enumerate(points):
        raw = read_raw(run_dir / f"{tag}_{i:03d}.raw")
        t = raw["time"]
        f, e = _freq(t, raw["v(tank_p)"] - raw["v(tank_n)"], t_settle, t_settle + t_read)
        out.append(f)
        terms.append(step_term(t, e[0], e[-1], f))
        m = (t >= e[0]) & (t <= e[-1])
        vmean.append(float(np.trapezoid(raw["v(vctrl)"][m], t[m]) / (t[m][-1] - t[m][0])))
        if ladder is None:
            ladder = tuple(float(raw[n][-1]) for n in ("v(vlo)", "v(vmid)", "v(vhi)"))
    res = (np.array(out), ladder) + ((np.array(terms),) if step_terms else ())
    return res + (np.array(vmean),) if read_vctrl else res


def chain(run_dir, header, netlist, vdd, band, vctrl, ratio=10, tag="chain", ppc=PTS_CYCLE,
          t_settle=T_SETTLE, t_read=T_READ, t_ramp=T_RAMP):
    """One run of the whole chain with the divider at a fixed ratio: f_osc, the divider's delay from the ck edge
    that starts a cycle to fdiv's rising edge, the count of ck edges in each fdiv period after t_settle, fdiv's
    frequency over those periods (f_fdiv), f_osc's step term e_osc, and the varactors' capacitance at vctrl
    (C = I / (dV/dt) over the ramp). Returns a dict. t_ramp = 0 leaves the ramp out (c_vctrl is then nan); a
    divider that gives fewer than 3 fdiv edges after t_settle raises NoDivision."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = t_settle + t_read
    # the ramp: up by V_RAMP over t_ramp, back down over t_ramp (the down half cancels the drift of the current
    # while the varactors' gate bias still settles from the start-up)
    vsrc = (f"pwl(0 {vctrl:.5f} {t0:.4e} {vctrl:.5f} {t0 + t_ramp:.4e} {vctrl + V_RAMP:.5f} "
            f"{t0 + 2 * t_ramp:.4e} {vctrl:.5f})" if t_ramp > 0 else f"{vctrl:.5f}")
    body = _bits(band) + "\n" + CHAIN.format() + (DIRECT if t_ramp > 0 else FILTER).format(vctrl=vsrc)
    pbits = [(ratio >> k) & 1 for k in (3, 2, 1, 0)]
    # the retimed MMD has no operating point with ck at mid (the balanced divide-by-two's DC) at ff_cold, so its
    # supply comes up in the first ns of the transient, well before t_settle
    body += ("xmmd ck p3 p2 p1 p0 vmmd 0 fdiv mmd\nvmmd vmmd 0 pwl(0 0 0.5n 0 1.5n {vdd})\n"
             "cfd fdiv 0 20f       ; detector, retime clock and watchdog pins\n")
    body += "".join(f"vp{3 - k} p{3 - k} 0 {{vdd*{b}}}\n" for k, b in enumerate(pbits))
    tmax = _tmax(band) * PTS_CYCLE / ppc
    ctl = [f"tran {tmax:.4e} {t0 + 2 * t_ramp:.4e} 0 {tmax:.4e}",
           f"write {tag}.raw v(tank_p) v(tank_n) v(ck) v(fdiv) i(vvc)"]
    deck = run_dir / f"{tag}.sp"
    deck.write_text(_deck(header, netlist, body, "\n".join(ctl),
                          f"* {tag}: oscillator and divider chain, band {band}, vctrl {vctrl:.3f} V, ratio {ratio}"))
    run_ngspice(deck, run_dir / f"{tag}.log")
    raw = read_raw(run_dir / f"{tag}.raw")
    t = raw["time"]
    f_osc, e = _freq(t, raw["v(tank_p)"] - raw["v(tank_n)"], t_settle, t0)
    ck = crossings(t, raw["v(ck)"], vdd / 2)
    fd = crossings(t, raw["v(fdiv)"], vdd / 2)
    fd = fd[fd > t_settle]
    if fd.size < 3:
        raise NoDivision(f"chain: the divider gave {fd.size} fdiv edges after {t_settle * 1e9:.1f} ns "
                         f"(band {band}, vctrl {vctrl:.3f} V)")
    delays = [x - ck[ck < x][-1] for x in fd]
    counts = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(fd[:-1], fd[1:])]
    # capacitance at vctrl: the source's average current over whole cycles, during the ramp against before it
    i = -raw["i(vvc)"]
    e_all = crossings(t, raw["v(tank_p)"] - raw["v(tank_n)"], 0.0)

    def avg(a, b):
        ee = e_all[(e_all >= a) & (e_all <= b)]
        m = (t >= ee[0]) & (t <= ee[-1])
        return np.trapezoid(i[m], t[m]) / (ee[-1] - ee[0])

    c_vctrl = ((avg(t0 + 0.3 * t_ramp, t0 + t_ramp) - avg(t0 + 1.3 * t_ramp, t0 + 2 * t_ramp)) / (2 * V_RAMP / t_ramp)
               if t_ramp > 0 else float("nan"))
    return dict(f_osc=f_osc, e_osc=step_term(t, e[0], e[-1], f_osc), t_fdiv=float(np.median(delays)),
                t_fdiv_spread=float(np.ptp(delays)),
                counts=counts, f_fdiv=float((fd.size - 1) / (fd[-1] - fd[0])),
                c_vctrl=float(c_vctrl))
