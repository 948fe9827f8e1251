"""A STAND-IN Blocks of round numbers, for tests only: nothing here was measured.

The figures are round values near the design targets (lo_synth architecture, Blocks and ports; doc/
interfaces.md, Loop numbers; cells/lpf.sp as sized): the oscillator f_osc = 3.21 GHz x 0.9944^band +
50 MHz/V (vctrl - 0.57) (the law h_logic's tests use until measured files exist), I_unit 20 uA, tau1
0.45 ns, tau2 2.0 ns, the pump's curve ideal with up 2 % strong and down 2 % weak, the filter of cells/lpf.sp
with the pump's replica low-pass (51 kOhm, 2 pF). Its corner is called "standin" so that no figure made from
it can pass for a corner's.
"""

import numpy as np

from .blocks import Bias, Blocks, Detector, Dividers, Filter, Noise, Oscillator, Pump

CORNER = "standin"


def f_standin(band, v):
    return 3.21e9 * 0.9944 ** band + 50e6 * (v - 0.57)


def pump_curve(i_unit, code, tau1, tau2, sel_r, sel_d, up=1.02, dn=0.98):
    """Q(e) of an ideal pump with unequal up and down currents: up on from the reference's edge to its reset,
    down on from the divider's edge to its reset (both resets counted from the later edge)."""
    icp = (20 + code) * i_unit / 8
    r_ref, r_div = tau1 + sel_r * tau2, tau1 + sel_d * tau2
    e = np.linspace(-4e-9, 4e-9, 161)
    t2 = np.maximum(e, 0.0)
    q = up * icp * (t2 + r_ref) - dn * icp * (t2 - e + r_div)
    return [[float(a), float(b)] for a, b in zip(e, q)]


def standin_blocks(vdd=1.2):
    f = np.logspace(3, 8, 51)
    osc_l = -110 - 20 * np.log10(f / 1e6) + 10 * np.log10(1 + 1e5 / f)       # dBc/Hz, flicker corner 100 kHz
    s_on = 2.2e-23 * (1 + 2e5 / f)                                            # A^2/Hz while the pump is on
    on = {"00": 0.45e-9, "11": 2.45e-9, "01": 2.45e-9, "10": 2.45e-9}
    tau1, tau2, i_unit, code = 0.45e-9, 2.0e-9, 20e-6, 20
    return Blocks(
        corner=CORNER,
        bias=Bias(i_unit=i_unit, vlo=0.426, vmid=0.6, vhi=0.774, vdd=vdd, temp=27.0),
        osc=Oscillator(points=[[b, v, f_standin(b, v)] for b in (0, 8, 16, 24, 31)
                               for v in (0.30, 0.45, 0.60, 0.75, 0.91)],
                       c_var=[[0.30, 1.68e-12], [0.60, 1.22e-12], [0.85, 1.15e-12]],
                       vctrl_min=0.30, vctrl_max=vdd - 0.29),
        div=Dividers(t_div2=30e-12, t_cml2cmos=40e-12, t_mmd={str(r): 400e-12 for r in range(7, 15)}),
        pfd=Detector(tau1=tau1, tau2=tau2,
                     t_mclk={"00": 0.1e-9, "11": 0.1e-9, "01": 0.1e-9 + tau2, "10": 0.1e-9},
                     t_rck={"00": 0.1e-9, "11": 0.1e-9, "01": 0.1e-9, "10": 0.1e-9 + tau2}),
        pump=Pump(code=code, i_unit=i_unit, vcp=0.6,
                  curve={st: pump_curve(i_unit, code, tau1, tau2, int(st[0]), int(st[1]))
                         for st in ("00", "11", "01", "10")},
                  leak_hold=1e-9),
        filt=Filter(r1=13.5e3, c1=80e-12, c2=2.1e-12, r3=3.0e3, c3=0.4e-12, c_var=1.94e-12,
                    replica={"r": 51e3, "c_a": 2e-12, "c_b": 0.0}),
        noise=Noise(osc_phase=[[float(a), float(b)] for a, b in zip(f, osc_l)],
                    pump_current={st: [[float(a), float(b * on[st] * 144e6)] for a, b in zip(f, s_on)]
                                  for st in on},
                    ref_jitter=[[float(a), 2e-34] for a in f],
                    div_jitter=[[float(a), 2e-34] for a in f]),
        runs={"all": "STAND-IN: round numbers of model/standin.py, nothing measured"},
    )
