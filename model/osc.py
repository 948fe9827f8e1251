"""The oscillator's frequency against band and vctrl, from the measured points (Blocks.osc.points).

The tank's law is f = 1 / (2 pi sqrt(L (C0 + C_bank(band) + C_var(vctrl)))), so

    u(band, v) = 1 / f^2 = (2 pi)^2 L (C0 + C_bank(band) + C_var(v))

is a sum of a band term and a vctrl term. The model keeps u, not f:
- in a measured band, u(v) is the shape-preserving cubic (PCHIP) through its measured points, continued
  beyond them along the end tangents (the loop stays inside the pump's window; the continuation only keeps
  acquisition defined);
- between measured bands, u is linear in band between the two nearest measured bands (C_bank linear in the
  binary code); beyond them, continued from the two end bands; each half of the bank (band4 = 0, 1) from its
  own measured bands where it has two, since band4 also switches the tail segment (RV1).
The measured points are met exactly; `law_fit` reports how far the points stand from one common C_var(v)
(a check on the separable law, printed by the rows).

f is tabulated on a uniform vctrl grid (`table`), which the edge-by-edge loop interpolates linearly.
"""

import numpy as np
from scipy.interpolate import PchipInterpolator

N_BANDS = 32
MSB_SPLIT = 16                                   # band4, the bank's MSB, also switches the tail segment
V_GRID = np.linspace(-0.3, 1.6, 1901)          # 1 mV steps, the loop's table (wider than any vdd)


class Oscillator:
    def __init__(self, osc):
        pts = np.asarray(osc.points, dtype=float)
        if pts.ndim != 2 or pts.shape[1] != 3 or len(pts) < 2:
            raise ValueError("Blocks.osc.points must hold rows [band, vctrl, f_osc]")
        self.vmin, self.vmax = float(osc.vctrl_min), float(osc.vctrl_max)
        self.bands = np.array(sorted(set(int(b) for b in pts[:, 0])))
        self._curves = {}
        for b in self.bands:
            p = pts[pts[:, 0] == b]
            p = p[np.argsort(p[:, 1])]
            v, u = p[:, 1], 1.0 / p[:, 2] ** 2
            if len(v) < 2:
                raise ValueError(f"band {b}: one point only, no tuning slope")
            self._curves[int(b)] = (v, u, PchipInterpolator(v, u))
        self.c_var = np.asarray(osc.c_var, dtype=float) if osc.c_var else None
        self.table = np.array([self.f(b, V_GRID) for b in range(N_BANDS)])

    # u(band, v) in a measured band, continued linearly beyond its points
    def _u_measured(self, b, v):
        vv, uu, pc = self._curves[b]
        v = np.asarray(v, dtype=float)
        out = pc(np.clip(v, vv[0], vv[-1]))
        d0, d1 = pc.derivative()(vv[0]), pc.derivative()(vv[-1])
        out = np.where(v < vv[0], uu[0] + d0 * (v - vv[0]), out)
        out = np.where(v > vv[-1], uu[-1] + d1 * (v - vv[-1]), out)
        return out

    def u(self, band, v):
        if band in self._curves:
            return self._u_measured(int(band), v)
        mb = self.bands
        # the bank's MSB also switches the oscillator's tail segment (cells/vco.sp, RV1): the swing, and with it
        # the varactors' mean capacitance, steps between bands 15 and 16, so a band is drawn from measured bands
        # of its own half where that half has two
        half = mb[(mb >= MSB_SPLIT) == (band >= MSB_SPLIT)]
        if len(half) >= 2:
            mb = half
        if len(mb) == 1:
            raise ValueError(f"band {band} not measured and only band {mb[0]} was")
        k = np.searchsorted(mb, band)
        k = min(max(k, 1), len(mb) - 1)
        b0, b1 = mb[k - 1], mb[k]
        w = (band - b0) / (b1 - b0)
        return (1 - w) * self._u_measured(int(b0), v) + w * self._u_measured(int(b1), v)

    def f(self, band, v):
        """f_osc (Hz) in `band` at vctrl `v`."""
        return 1.0 / np.sqrt(self.u(band, v))

    def kvco(self, band, v, dv=1e-3):
        """df_osc / dvctrl (Hz/V)."""
        return (self.f(band, v + dv) - self.f(band, v - dv)) / (2 * dv)

    def vctrl_for(self, band, f_target):
        """The vctrl (V) where `band` runs at f_target, by bisection on the grid's range; None outside it."""
        fv = self.f(band, V_GRID)
        if not fv.min() <= f_target <= fv.max():
            return None
        k = np.nonzero(np.diff(np.sign(fv - f_target)))[0]
        if k.size == 0:
            return float(V_GRID[np.argmin(np.abs(fv - f_target))])
        k = k[0]
        lo, hi = V_GRID[k], V_GRID[k + 1]
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if (self.f(band, mid) - f_target) * (self.f(band, lo) - f_target) > 0:
                lo = mid
            else:
                hi = mid
        return float(0.5 * (lo + hi))

    def cvar_at(self, v, default):
        """The varactors' capacitance at vctrl v (Blocks.osc.c_var), or `default` when not measured."""
        if self.c_var is None or len(self.c_var) == 0:
            return default
        c = self.c_var[np.argsort(self.c_var[:, 0])]
        return float(np.interp(v, c[:, 0], c[:, 1]))

    def law_fit(self):
        """Least-squares fit u = a + b band + p(v) (p cubic, p(mid) = 0) to every point; the largest
        residual as a share of the frequency (a check on the separable law, for the record)."""
        rows, rhs = [], []
        vm = 0.5 * (self.vmin + self.vmax)
        for b, (vv, uu, _) in self._curves.items():
            for v, u in zip(vv, uu):
                x = v - vm
                rows.append([1.0, b, x, x * x, x ** 3])
                rhs.append(u)
        A, y = np.array(rows), np.array(rhs)
        if len(y) <= A.shape[1]:
            return np.nan
        c, *_ = np.linalg.lstsq(A, y, rcond=None)
        return float(np.max(np.abs(A @ c - y) / y) / 2)      # df/f = du/(2u)
