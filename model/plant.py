"""The plant the logic closes around: the analog loop, one reference period a call.

    p = Plant(Blocks.load("tests/cases/blocks_tt.json"), seed=1)
    obs = p.period(ctl)     # from one reference rising edge to the next

ctl (what lo_ctrl drives in this period):
    band 0..31, icp 0..127, hold, sel_r, sel_d (0/1), preset 0..3 (00 released, 01 vlo, 10 vmid, 11 vhi; a
    preset ties the filter, vcp and vctrl, to that level), vco_en, count_en (0/1), word 4..15 (the MMD ratio
    the logic presents in this period: it reaches the logic's word register at mclk, the retime register at
    rck, and the divider's cycle after the next fdiv edge, doc/interfaces.md);
    optional: ref (default 1; 0: the reference is stopped, so the period starts with no reference edge and
    has no mclk: the detector's divider flop then stays set and the pump pulls vcp down unless hold, DR9)
obs:
    fdiv      fdiv rising-edge times in this period, s after its reference edge (list)
    g         lo_count's 8-bit output at the next reference rising edge (int, g7 the MSB): an 8-stage Johnson
              counter of ck = f_osc / 2, modulus 16, cells/lo_count.sp's code (j_k = g_k XOR (k odd));
              count 0 while count_en = 0
    f_osc     Hz at the period's end; vctrl, vcp (V) at its end; phase_err (s), the last pair's t_div - t_ref
              (None if no pair this period); vcp_min, vcp_max (V) over the period; osc_cycles, the
              oscillator's cycles in the period (its mean frequency times the period) (checks only)
p.faults (the tests may set them between periods):
    "osc_dead"     True: no LO (g stands still, fdiv stops)
    "f_shift_ppm"  the oscillator's frequency offset, ppm (for drift)
    "blocks"       a Blocks to swap in from the next period on (e.g. the -40 C table used at 85 C); the
                   loop's state (filter voltages, phases, detector) carries over

The seed sets the oscillator's phase at power-up (the only random thing in the plant). The loop itself is
model/loop.py's kernel, the same the rows' runs use; the first period compiles it (about 6 s, numba, no
cache written).
"""

import numpy as np

from . import loop as K
from .core import Core


def johnson_code(count):
    """lo_count's output g7..g0 for count 0..15: j = 0...01...1 (count ones) up to 8, then ones shifted out
    from below; g_k = j_k XOR (k odd)."""
    c = int(count) % 16
    j = (1 << c) - 1 if c <= 8 else (0xFF << (c - 8)) & 0xFF
    return j ^ 0xAA


def johnson_count(g):
    """The inverse of johnson_code (for tests and harnesses)."""
    j = int(g) ^ 0xAA
    ones = bin(j).count("1")
    return ones if not (j >> 7) & 1 or j == 0xFF else 16 - ones


class Plant:
    def __init__(self, blocks, seed=1):
        self.rng = np.random.default_rng(seed)
        self.faults = {"osc_dead": False, "f_shift_ppm": 0.0, "blocks": None}
        self._blocks = blocks
        self.core = Core(blocks)
        self.S = K.new_state(theta0=float(self.rng.uniform(0, 4)))
        self.X = np.full(self.core.net.n, blocks.bias.vmid)
        self.t = 0.0                 # the period's reference edge, s since power-up
        self.n = 0

    @property
    def blocks(self):
        return self._blocks

    def period(self, ctl):
        new = self.faults.get("blocks")
        if new is not None and new is not self._blocks:
            self._blocks = new
            self.core = Core(new)
        band = int(ctl.get("band", 16))
        icp = int(ctl.get("icp", 20))
        if not (0 <= band <= 31 and 0 <= icp <= 127):
            raise ValueError(f"band {band} or icp {icp} out of range")
        word = int(ctl.get("word", 10))
        if not 0 <= word <= 15:
            raise ValueError(f"word {word} outside 0..15")
        on = int(ctl.get("vco_en", 1)) and not self.faults.get("osc_dead", False)
        fscale = (1.0 + 1e-6 * float(self.faults.get("f_shift_ppm", 0.0))) if on else 0.0
        o = self.core.advance(self.S, self.X, 1, band=band, icp=icp, sel_r=int(ctl.get("sel_r", 0)),
                              sel_d=int(ctl.get("sel_d", 0)), hold=int(ctl.get("hold", 0)),
                              preset=int(ctl.get("preset", 0)), count_en=int(ctl.get("count_en", 0)),
                              fscale=fscale, ref_on=int(ctl.get("ref", 1)), words=[word])
        self.t += 1 / 144e6
        self.n += 1
        nf = int(o["nfd"][0])
        pe = o["pherr"][0]
        self.S[K.PHERR] = np.nan
        return {"fdiv": [float(x) for x in o["fd"][0, :min(nf, K.MAX_EDGES)]],
                "g": johnson_code(o["count"][0]),
                "f_osc": float(o["f_osc"][0]), "vctrl": float(o["vctrl"][0]), "vcp": float(o["vcp"][0]),
                "phase_err": None if np.isnan(pe) else float(pe),
                "vcp_min": float(o["vcp_min"][0]), "vcp_max": float(o["vcp_max"][0]),
                "osc_cycles": float(o["cyc"][0])}
