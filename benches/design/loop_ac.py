#!/usr/bin/env python3
"""loop_ac: the loop's linear design from the blocks as built (a block bench used while designing).

ngspice .ac on the pump (cells/cp.sp in its locked steady state: up = dn = 0, upb = dnb = vdd, hold = 0, both
sources steering to the replica node; bias_beta for nbias, pbias, ncas, pcas), the filter (cells/lpf.sp,
preset 00, ref = vdd) and the oscillator's varactors on vctrl. By default the varactors are a capacitor of
1.94 pF from vctrl to vdd: their capacitance while the tank oscillates (band 14, tt, vctrl 0.6 V, a 10 mV
20 MHz tone on vctrl through the vco cell with its coil, read over 100 ns after 50 ns of start-up);
the small-signal value at the DC operating point is lower (1.22 pF at 0.6 V; --cvar vco runs cells/vco.sp
there, band 14, tank through rf/coil.sp to vdd, and prints that capacitance over 0.3 to 0.85 V). vcp sits at
--vcp through a 1 GH inductor (a short at DC, open above 1 Hz); a 1 A AC current source drives vcp. From the
run:
  Z(f) = v(vcp),  H(f) = v(vctrl) / v(vcp),
  T(f) = Icp Kvco Z H / (N j 2 pi f) exp(-j 2 pi f Tref / 2),  Icp = (20 + code) I_unit / 8,
with N = 20.42 (oscillator / reference), Tref = 1 / 144 MHz and Kvco at the oscillator in Hz/V. T depends on
Icp and Kvco only through their product, so the trim is (20 + code) = K / Kvco; the bench prints K for
fc = 1.00 MHz and, for Kvco 30 to 70 MHz/V, the code (rounded), fc and PM.
Time responses of the linear loop (causal, real; cosine transform of the real part on a 2 kHz grid to
300 MHz; checked against a residue sum of a rational loop within 0.01 ppm):
  phase step dt at the reference:  LO error in ppm = dt h(t) 1e6,  h the impulse response of T / (1 + T);
  frequency offset d at the LO:    LO error = d g(t),  g the step response of 1 / (1 + T).
Settling: the last time |error| exceeds 50 ppm.
The skew's per-cycle excursion (DR8): a transient of one 2 ns, 100 uA pulse into vcp on the same network
(pump at its operating point), scaled to each Icp.

Usage: python3 benches/design/loop_ac.py [--vcp 0.6] [--code 100] [--cvar 1.94e-12 | --cvar vco] [--work DIR]
Corner from SIGNOFF_HEADER (default build/hdr/tt.sp) and SIGNOFF_VDD (default 1.2).
"""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.linear import crossover  # noqa: E402  (unity-gain crossover and margin of T(f))

F_REF = 144e6
T_REF = 1 / F_REF
N_RAT = 20.42
I_UNIT = 19.9e-6          # bias_beta's unit current at tt
F_TARGET = 1.0e6
STEP_S = 0.5e-9           # reference phase step
OFFSET_PPM = 1000.0       # LO frequency offset at the start
BOUND_PPM = 50.0
KVCO_NOM = 40e6           # oscillator gain at tt, band 14 (Hz/V)


def icp(code):
    return (20 + code) * I_UNIT / 8


DECK = """loop_ac: pump + filter + varactors, small signal at vcp
.include {header}
.include {root}/cells/bias_beta.sp
.include {root}/cells/cp.sp
.include {root}/cells/lpf.sp
.include {root}/cells/vco.sp
.include {root}/rf/coil.sp
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
* locked steady state: both sources steer to vdum, vo joined to vcp
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
{bits}
xcp up upb dn dnb b6 b5 b4 b3 b2 b1 b0 hold nbias pbias ncas pcas vdd 0 vcp cp
vp1 p1 0 0
vp0 p0 0 0
xlpf vcp p1 p0 vlo vmid vhi vdd 0 vctrl lpf
{load}
* vcp's DC point through a 1 GH inductor; the AC drive
vfix vfx 0 {vcp}
lfix vfx vcp 1e9
iac 0 vcp dc 0 ac 1
* one one-sided pulse of the skew, 100 uA for tau2 = 2 ns (scaled to each Icp below)
ipul 0 vcp dc 0 pulse(0 100u 5n 10p 10p 1.99n 1)
.control
set num_threads=1
op
print v(vcp) v(vctrl) v(vlo) v(vmid) v(vhi) v(xcp.vdum) v(xcp.vcpf)
ac dec 200 1k 1g
wrdata {work}/zh.txt v(vcp) v(vctrl)
tran 10p 40n
meas tran v0 find v(vcp) at=4n
meas tran vpk max v(vcp)
let jump = vpk - v0
echo "jump_100ua = $&jump"
.endc
.end
"""

VCO_LOAD = """* the oscillator at its operating point, band 14, tank through the coil to vdd
vb4v band4 0 0
vb3v band3 0 {vdd}
vb2v band2 0 {vdd}
vb1v band1 0 {vdd}
vb0v band0 0 0
xvco tank_p tank_n vctrl band4 band3 band2 band1 band0 vdd nbias vdd 0 vco
xcoil tank_p tank_n vdd coil"""

CVAR_DECK = """loop_ac: varactors' small-signal capacitance on vctrl (vco at its operating point, band 14)
.include {header}
.include {root}/cells/bias_beta.sp
.include {root}/cells/vco.sp
.include {root}/rf/coil.sp
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncas pcas vlo vmid vhi bias_beta
{vcoload}
vct vctrl 0 dc 0.6 ac 1
.control
set num_threads=1
foreach vc {vcs}
  alter vct dc=$vc
  ac lin 10 1meg 10meg
  let cv = -imag(vct#branch) / (2 * pi * frequency) * 1e12
  let c1 = cv[0]
  let c10 = cv[9]
  echo "cvar at vctrl $vc: $&c1 pF at 1 MHz, $&c10 pF at 10 MHz"
  destroy all
end
.endc
.end
"""


def bits_lines(code, vdd):
    return "\n".join(f"vb{b} b{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(6, -1, -1))


def run(deck_text, work, name):
    deck = work / name
    deck.write_text(deck_text)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / (name + ".log")).write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise SystemExit(f"ngspice failed on {deck}: see {deck}.log")
    return p.stdout


def loop_gain(f, zh, kvco, code):
    return icp(code) * kvco * zh / (N_RAT * 2j * np.pi * f) * np.exp(-1j * np.pi * f * T_REF)


def product_for_fc(f, zh, fc=F_TARGET):
    """Icp x Kvco (A Hz / V) that puts the crossover at fc."""
    t1 = zh / (N_RAT * 2j * np.pi * f)
    return 1 / np.exp(np.interp(np.log(fc), np.log(f), np.log(np.abs(t1))))


class Response:
    """Time responses of the linear loop: zh(f) interpolated onto a linear grid (log magnitude and phase
    against log f), then cosine transforms of the real parts."""

    def __init__(self, f, zh, df=2e3, fmax=300e6):
        self.fl = np.arange(df, fmax, df)
        lf = np.log(f)
        mag = np.interp(np.log(self.fl), lf, np.log(np.abs(zh)))
        ph = np.interp(np.log(self.fl), lf, np.unwrap(np.angle(zh)))
        self.zh = np.exp(mag + 1j * ph)
        self.df = df

    def _cos(self, re, t):
        w = 2 * np.pi * self.fl
        out = np.empty_like(t)
        for i, ti in enumerate(t):
            out[i] = np.sum(re * np.cos(w * ti))
        # (2 / pi) integral over omega = 4 integral over f, trapezoids from f = 0 (whose value is taken
        # as the first point's)
        return 4 * self.df * (out + 0.5 * re[0])

    def curves(self, prod, t):
        T = prod * self.zh / (N_RAT * 2j * np.pi * self.fl) * np.exp(-1j * np.pi * self.fl * T_REF)
        hcl = T / (1 + T)
        phase_ppm = STEP_S * self._cos(hcl.real, t) * 1e6
        G = 1 / (1 + T) / (2j * np.pi * self.fl)
        freq_ppm = OFFSET_PPM * self._cos(G.real, t)
        return phase_ppm, freq_ppm


def settle(t, e, bound=BOUND_PPM):
    out = np.nonzero(np.abs(e) > bound)[0]
    return t[out[-1] + 1] if out.size and out[-1] + 1 < t.size else (t[0] if not out.size else np.nan)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--vcp", type=float, default=0.6, help="lock point (V)")
    ap.add_argument("--code", type=int, default=100, help="pump code during the .ac (the replica's gm)")
    ap.add_argument("--cvar", default="1.94e-12",
                    help="the varactors as a capacitor (F) to vdd, or 'vco' for cells/vco.sp at its DC operating point")
    ap.add_argument("--work", default=str(ROOT / "build/work/loop_ac"))
    a = ap.parse_args()
    work = Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, work / ".spiceinit")
    os.environ.setdefault("PDK", "ihp-sg13g2")
    header = Path(os.environ.get("SIGNOFF_HEADER", ROOT / "build/hdr/tt.sp")).resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    vcoload = VCO_LOAD.format(vdd=vdd)
    if a.cvar == "vco":
        out = run(CVAR_DECK.format(header=header, root=ROOT, vdd=vdd, vcoload=vcoload,
                                   vcs="0.3 0.45 0.6 0.75 0.85"), work, "cvar.sp")
        for line in out.splitlines():
            if line.startswith("cvar at"):
                print(line)
        load = vcoload
    else:
        cvar = float(a.cvar)
        load = f"cvar vctrl vdd {cvar}"
        print(f"varactors: a capacitor of {cvar * 1e12:.3f} pF from vctrl to vdd")
    out = run(DECK.format(header=header, root=ROOT, vdd=vdd, bits=bits_lines(a.code, vdd), load=load,
                          vcp=a.vcp, work=work), work, "loop_ac.sp")
    jump = None
    for line in out.splitlines():
        if line.strip().startswith("v(") and "=" in line:
            print("op:", line.strip())
        if line.startswith("jump_100ua"):
            jump = float(line.split("=")[1])
    print(f"vcp's jump under one 2 ns pulse of 100 uA: {jump*1e3:.1f} mV")
    d = np.loadtxt(work / "zh.txt")
    f = d[:, 0]
    z = d[:, 1] + 1j * d[:, 2]
    vc = d[:, 4] + 1j * d[:, 5]
    h = vc / z
    zh = z * h
    print(f"run at vcp {a.vcp} V, pump code {a.code} for the replica, vdd {vdd} V, header {header}")
    for fx in (1e5, 1e6, 1e7, 144e6):
        k = np.argmin(np.abs(f - fx))
        print(f"  f {f[k]/1e6:8.3f} MHz: |Z| {abs(z[k])/1e3:8.2f} kOhm, arg Z {np.degrees(np.angle(z[k])):7.1f} deg,"
              f" |H| {abs(h[k]):.4f}, arg H {np.degrees(np.angle(h[k])):7.1f} deg")

    # crossover and margin at the operating point
    for kv, code in ((40e6, 20), (KVCO_NOM, None)):
        if code is None:
            break
        T = loop_gain(f, zh, kv, code)
        fc, pm = crossover(f, T)
        print(f"untrimmed: Kvco {kv/1e6:.0f} MHz/V, code {code} ({icp(code)*1e6:.1f} uA): fc {fc/1e6:.3f} MHz, "
              f"PM {pm:.1f} deg")

    # trim: the product Icp Kvco for fc = 1 MHz, and K = (20 + code) Kvco
    prod = product_for_fc(f, zh)
    K = prod * 8 / I_UNIT
    print(f"Icp x Kvco for fc = 1.00 MHz: {prod:.4g} A Hz/V; trim K = (20 + code) Kvco = {K/1e6:.1f} MHz/V "
          f"(I_unit {I_UNIT*1e6:.1f} uA)")
    T = prod * zh / (N_RAT * 2j * np.pi * f) * np.exp(-1j * np.pi * f * T_REF)
    fc, pm = crossover(f, T)
    print(f"exact product: fc {fc/1e6:.3f} MHz, PM {pm:.1f} deg")
    print("Kvco MHz/V | code | Icp uA | fc MHz | PM deg | vcp jump V (tau2 2 ns)")
    for kv in (30e6, 35e6, 40e6, 45e6, 50e6, 55e6, 60e6, 65e6, 70e6):
        code = int(np.clip(np.round(K / kv - 20), 0, 127))
        fc, pm = crossover(f, loop_gain(f, zh, kv, code))
        print(f"  {kv/1e6:5.0f}    | {code:4d} | {icp(code)*1e6:6.1f} | {fc/1e6:6.3f} | {pm:5.1f}  | "
              f"{jump * icp(code) / 100e-6:.3f}")

    # time responses at the exact product
    r = Response(f, zh)
    t = np.arange(0, 6e-6, 5e-9)
    ph, fr = r.curves(prod, t)
    np.savetxt(work / "steps.txt", np.column_stack([t, ph, fr]), header="t_s phase_step_ppm freq_offset_ppm")
    ts_ph = settle(t, ph)
    ts_fr = settle(t, fr)
    print(f"0.5 ns reference phase step: peak {np.max(np.abs(ph)):.0f} ppm, within 50 ppm after "
          f"{ts_ph*1e6:.2f} us")
    print(f"1000 ppm frequency offset: peak undershoot {-np.min(fr):.0f} ppm, within 50 ppm after "
          f"{ts_fr*1e6:.2f} us")


if __name__ == "__main__":
    main()
