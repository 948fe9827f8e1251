"""What the edge-by-edge loop needs from the measured blocks, and one call that advances it.

`Core(blocks)` holds the oscillator's law (model/osc.py), the filter's modes (model/filt.py) with the
varactors' capacitance, the pump's curve per skew state and the dividers' delays; `Core.advance(...)` runs
model/loop.py's kernel for any number of reference periods with one setting of the controls. The plant
(model/plant.py) calls it one period at a time; the rows' runs (noise, step) call it for long runs.
"""

import numpy as np

from . import loop as K
from .blocks import RATIO_CONVENTIONS, SKEW_STATES
from .filt import Network
from .osc import V_GRID, Oscillator

T_NOM = 1 / 144e6


def pump_icp(i_unit, code):
    """Icp (A) at pump code `code`: (20 + code) I_unit / 8 (doc/interfaces.md, Loop numbers)."""
    return (20 + code) * i_unit / 8


def reset_delays(pfd, sel_r, sel_d):
    """(r_ref, r_div): each flop's reset delay, tau1 plus tau2 where its select is 1 (pfd_sr's table)."""
    return pfd.tau1 + sel_r * pfd.tau2, pfd.tau1 + sel_d * pfd.tau2


EXTEND = 4e-9          # s: the curve continued this far beyond each end of its measured range
END_SPAN = 1e-9        # s: along the straight line fitted to its outer END_SPAN


def extend_curve(c):
    """The measured Q(e) (rows [e, Q]), sorted and continued beyond each end along a line fitted to its
    outer END_SPAN: beyond the measured range a pump's charge grows with one source's current alone, so the
    curve's own slope there, not the nominal Icp, carries it on (the MASH's span around a skewed lock point
    reaches past +-3 ns)."""
    c = c[np.argsort(c[:, 0])]
    out = [c]
    for side in (0, -1):
        e0 = c[side, 0]
        m = np.abs(c[:, 0] - e0) <= END_SPAN + 1e-15
        if m.sum() >= 2:
            k = np.polyfit(c[m, 0], c[m, 1], 1)[0]
            e_new = e0 + (EXTEND if side else -EXTEND)
            out.append(np.array([[e_new, c[side, 1] + k * (e_new - e0)]]))
    c = np.concatenate(out)
    return c[np.argsort(c[:, 0])]


class Core:
    def __init__(self, blocks, cvar=None):
        self.blocks = blocks
        self.osc = Oscillator(blocks.osc)
        self.net = Network(blocks.filt, cvar=cvar)
        self.modes = {False: self.net.modes(False), True: self.net.modes(True)}
        b = blocks
        self.i_unit_pump = b.pump.i_unit
        icp_meas = pump_icp(b.pump.i_unit, b.pump.code)
        # residual charge per state at the measured code: Q(e) - Icp (e + r_ref - r_div)
        self.q = {}
        for st in SKEW_STATES:
            if st not in b.pump.curve:
                continue
            c = extend_curve(np.asarray(b.pump.curve[st], dtype=float))
            r_ref, r_div = reset_delays(b.pfd, int(st[0]), int(st[1]))
            self.q[st] = (np.ascontiguousarray(c[:, 0]),
                          np.ascontiguousarray(c[:, 1] - icp_meas * (c[:, 0] + r_ref - r_div)),
                          c)
        dac = sorted(getattr(b.pump, "dac", None) or [])
        self.dac = np.array(dac, dtype=float) if len(dac) >= 2 else None
        tm = {int(k): float(v) for k, v in b.div.t_mmd.items()}
        keys = sorted(tm)
        self.t_mmd = np.array([tm[min(keys, key=lambda x: abs(x - r))] for r in range(16)])
        self.d_ck = b.div.t_div2 + b.div.t_cml2cmos
        self.latency_ck = int(getattr(b.div, "latency_ck", 0))
        if b.div.ratio_convention not in RATIO_CONVENTIONS:
            raise ValueError(f"unknown divider ratio convention {b.div.ratio_convention!r}")
        self.word_lag = RATIO_CONVENTIONS.index(b.div.ratio_convention)
        self._comp = {}
        self.no_comp = (np.zeros(0), np.zeros(0), np.zeros(0))

    def compliance(self, code):
        """(vcp, a_up, a_dn): each side's current against vcp as a share of its current at vmid, at pump code
        `code` (linear in the code between the measured ones); empty arrays without Pump.compliance."""
        c = getattr(self.blocks.pump, "compliance", None) or {}
        if not c:
            return self.no_comp
        if code not in self._comp:
            v = np.asarray(c["vcp"], float)
            codes = np.asarray(c["codes"], float)
            vmid = self.blocks.bias.vmid
            shares = []
            for side in ("up", "dn"):
                cur = np.asarray(c[side], float)
                rel = cur / np.array([np.interp(vmid, v, row) for row in cur])[:, None]
                shares.append(np.array([np.interp(code, codes, rel[:, j]) for j in range(v.size)]))
            self._comp[code] = (np.ascontiguousarray(v), shares[0], shares[1])
        return self._comp[code]

    def scale(self, code):
        """The pump's current at `code` against its current at the curve's code: the measured DAC (Pump.dac)
        where there is one, else (20 + code) / (20 + code of the curve)."""
        if self.dac is not None:
            return float(np.interp(code, self.dac[:, 0], self.dac[:, 1])
                         / np.interp(self.blocks.pump.code, self.dac[:, 0], self.dac[:, 1]))
        return (20 + code) / (20 + self.blocks.pump.code)

    def q_curve(self, state, code):
        """The measured curve (e, Q) of a skew state scaled to pump code `code`."""
        c = self.q[state][2]
        return c[:, 0], c[:, 1] * self.scale(code)

    def params(self, band, icp, sel_r, sel_d, hold, preset, count_en, fscale, ref_on=1):
        b = self.blocks
        st = f"{sel_r}{sel_d}"
        r_ref, r_div = reset_delays(b.pfd, sel_r, sel_d)
        PR = np.zeros(K.NP)
        PR[K.P_TREF] = T_NOM
        PR[K.P_QSCALE] = self.scale(icp)
        PR[K.P_ICP] = pump_icp(self.i_unit_pump, b.pump.code) * PR[K.P_QSCALE]
        PR[K.P_RREF], PR[K.P_RDIV] = r_ref, r_div
        PR[K.P_TAU1] = b.pfd.tau1
        PR[K.P_TMCLK] = b.pfd.t_mclk.get(st, 0.0)
        PR[K.P_TRCK] = b.pfd.t_rck.get(st, 0.0)
        PR[K.P_DCK] = self.d_ck
        PR[K.P_LAT_CK] = self.latency_ck
        PR[K.P_WORD_LAG] = self.word_lag
        PR[K.P_LEAK] = b.pump.leak_hold
        PR[K.P_LEVEL] = {0: 0.0, 1: b.bias.vlo, 2: b.bias.vmid, 3: b.bias.vhi}[preset]
        PR[K.P_FSCALE] = fscale
        PR[K.P_HOLD] = 1.0 if (hold or preset) else 0.0
        PR[K.P_COUNT_EN] = float(count_en)
        PR[K.P_C0] = self.net.c2
        PR[K.P_V0] = V_GRID[0]
        PR[K.P_DV] = V_GRID[1] - V_GRID[0]
        PR[K.P_REF_ON] = float(ref_on)
        # the pump's compliance (model/loop.py): each side's headroom to its rail where its stack leaves saturation
        PR[K.P_VDD] = b.bias.vdd
        PR[K.P_VSAT_DN] = b.osc.vctrl_min
        PR[K.P_VSAT_UP] = b.bias.vdd - b.osc.vctrl_max
        return PR, st

    def advance(self, S, X, n, *, band, icp, sel_r, sel_d, hold=0, preset=0, count_en=0, fscale=1.0, ref_on=1,
                words=None, t_per=None, dth=None, qn=None):
        PR, st = self.params(band, icp, sel_r, sel_d, hold, preset, count_en, fscale, ref_on)
        lam, V, Vinv, bm = self.modes[bool(preset)]
        q_e, q_dq, _ = self.q[st]
        z = np.zeros(n)
        out = dict(fd=np.full((n, K.MAX_EDGES), np.nan), nfd=np.zeros(n, np.int64), count=np.zeros(n),
                   pherr=np.zeros(n), cyc=np.zeros(n), vcp=np.zeros(n), vctrl=np.zeros(n), f_osc=np.zeros(n),
                   vcp_min=np.zeros(n), vcp_max=np.zeros(n))
        K.run(S, X, PR, lam, V, Vinv, bm, self.osc.table[band], q_e, q_dq, self.t_mmd,
              np.full(n, T_NOM) if t_per is None else np.asarray(t_per, float),
              np.full(n, 10.0) if words is None else np.asarray(words, float),
              z if dth is None else np.asarray(dth, float), z if qn is None else np.asarray(qn, float),
              out["fd"], out["nfd"], out["count"], out["pherr"], out["cyc"], out["vcp"], out["vctrl"],
              out["f_osc"], out["vcp_min"], out["vcp_max"], *self.compliance(int(icp)))
        return out
