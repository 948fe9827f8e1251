"""The loop filter as its network (cells/lpf.sp with what hangs on vcp and vctrl), as a state space.

Nodes, every capacitor returned to the filter's reference (vdd, a small-signal ground):

    vcp   --C2-- ref                     node 0
    vcp   --R1-- c1 --C1-- ref           node 1
    vcp   --R3-- vctrl --(C3 + Cvar + C_extra)-- ref     node 2 (varactors and the local return, RV11)
    vcp   --r-- vr --(c_a + c_b)-- ref   node 3, the pump's replica low-pass (Blocks.filt.replica; absent if empty)
    c1    --R_preset-- level             only while a preset ties the filter (lpf's selector; ideal: 1 Ohm)

C dx/dt = -G x + B u, u = [I into vcp, preset level]. The network is a grounded RC ladder, so
A = -C^-1 G is similar to the symmetric -C^-1/2 G C^-1/2: real eigenvalues (one 0 when released: the
charge on the floating network is kept), and the exact solution between edges for a constant u is, mode by
mode (z = V^-1 x, bm = V^-1 C^-1 B u):

    z(h)          = exp(l h) z(0) + h phi1(l h) bm
    int_0^h z dt  = h phi1(l h) z(0) + h^2 phi2(l h) bm,   phi1(x) = (e^x - 1)/x, phi2(x) = (e^x - 1 - x)/x^2

which the edge-by-edge loop evaluates (model/loop.py).
"""

import numpy as np

VCP, C1, VCTRL, VR = 0, 1, 2, 3
R_TIE = 1.0              # Ohm: an ideal preset (Blocks.filt.r_preset = 0)


class Network:
    """Element values of the filter at one corner; `cvar` overrides Blocks.filt.c_var (the varactors'
    capacitance at a lock point)."""

    def __init__(self, filt, cvar=None):
        self.r1, self.c1, self.c2 = filt.r1, filt.c1, filt.c2
        self.r3 = filt.r3
        self.cvar = filt.c_var if cvar is None else cvar
        self.c3 = filt.c3 + self.cvar + getattr(filt, "c_vctrl_extra", 0.0)
        rep = filt.replica or {}
        self.rr = float(rep.get("r", 0.0))
        self.cr = float(rep.get("c_a", 0.0)) + float(rep.get("c_b", 0.0))
        self.has_rep = self.rr > 0 and self.cr > 0
        self.r_pre = getattr(filt, "r_preset", 0.0) or R_TIE
        self.n = 4 if self.has_rep else 3

    def matrices(self, preset):
        n = self.n
        C = np.array([self.c2, self.c1, self.c3] + ([self.cr] if self.has_rep else []))
        G = np.zeros((n, n))

        def link(a, b, r):
            g = 1.0 / r
            G[a, a] += g
            G[b, b] += g
            G[a, b] -= g
            G[b, a] -= g

        link(VCP, C1, self.r1)
        link(VCP, VCTRL, self.r3)
        if self.has_rep:
            link(VCP, VR, self.rr)
        B = np.zeros((n, 2))
        B[VCP, 0] = 1.0
        if preset:
            G[C1, C1] += 1.0 / self.r_pre
            B[C1, 1] = 1.0 / self.r_pre
        return C, G, B

    def modes(self, preset):
        """(lam, V, Vinv, bm): A = V diag(lam) Vinv, bm = Vinv C^-1 B (n x 2)."""
        C, G, B = self.matrices(preset)
        s = 1.0 / np.sqrt(C)
        lam, U = np.linalg.eigh(-(s[:, None] * G * s[None, :]))
        lam = np.where(np.abs(lam) < 1e-6 * np.max(np.abs(lam)), 0.0, lam)
        V = s[:, None] * U
        Vinv = U.T * np.sqrt(C)[None, :]
        bm = Vinv @ (B / C[:, None])
        return lam, V, Vinv, bm

    def transfer(self, f):
        """Z(f) = v(vcp) / I and Zc(f) = v(vctrl) / I for a current into vcp (released)."""
        C, G, B = self.matrices(False)
        f = np.atleast_1d(f)
        M = G[None, :, :] + 2j * np.pi * f[:, None, None] * np.diag(C)[None, :, :]     # one system a frequency
        rhs = np.broadcast_to(B[:, 0].astype(complex), (f.size, C.size))[..., None]
        x = np.linalg.solve(M, rhs)[..., 0]
        return x[:, VCP], x[:, VCTRL]

    def describe(self):
        return (f"R1 {self.r1 / 1e3:.2f} kOhm, C1 {self.c1 * 1e12:.1f} pF, C2 {self.c2 * 1e12:.2f} pF, "
                f"R3 {self.r3 / 1e3:.2f} kOhm, C3+Cvar {self.c3 * 1e12:.2f} pF"
                + (f", replica {self.rr / 1e3:.1f} kOhm / {self.cr * 1e12:.1f} pF" if self.has_rep else ""))
