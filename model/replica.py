"""The pump's replica loop as a state of the model (cells/cp.sp's notes, RV15).

Both sources always run. While a side is not pumping its current flows through the dummy path into vdum, whose
only other path is CD to vcpf, so the dummy current i_d lands on vcpf (the filter's replica node) and its
integral q = CD (vdum - vcpf) is what the amplifier sees. The amplifier drives vpg and moves the up current:

    dI_up(s) = G(s) q(s),   q(s) = i_d(s) / s,

G(s) measured at the corner (benches/model.py measure_replica, benches/lib/model_replica.sp) and fitted as a
ratio of polynomials in x = s / w0 (Pump.replica: num, den, den[0] = 1; negative at DC). The dummy current is
the sources' base currents as steered plus dI_up while up is not pumping:

    i_d = I_up (1 - up) - I_dn (1 - dn) - (the curve's residual) + g_share (vcp - vcpf),   I_up = Icp + dI_up,

the last term the charge the switches' inner nodes carry from vcp to vdum at every switching (Pump.g_share, taken
out of the output current), with vdum on vcpf,

so within an interval of fixed switches the replica is the linear system y' = (A + k B C) y + B i_d0,
dI_up = C y, k = 1 - up (1 with hold: both currents run into vdum). With the replica held (dI_up = 0) the
dummy charge of a period is the output charge's negative, which the measured curve Q(e) gives, and a phase
error held longer than the replica's time constant settles at I_up (T - t_up) = I_dn (T - t_dn), the output
charge then T / (T - t_up) times the held curve's.
"""

import numpy as np
from scipy import signal


def fit_at(fits, code):
    """The replica's fit at pump code `code`: linear in code between the measured codes (coefficients of the
    same w0 and orders), the nearest one beyond them. None when nothing was measured."""
    if not fits:
        return None
    fits = sorted(fits, key=lambda r: r["code"])
    codes = [r["code"] for r in fits]
    if code <= codes[0] or len(fits) == 1:
        return fits[0]
    if code >= codes[-1]:
        return fits[-1]
    k = int(np.searchsorted(codes, code)) - 1
    a, b = fits[k], fits[k + 1]
    w = (code - a["code"]) / (b["code"] - a["code"])
    mix = lambda u, v: [float((1 - w) * x + w * y) for x, y in zip(u, v)]  # noqa: E731
    return dict(code=float(code), w0=a["w0"], num=mix(a["num"], b["num"]), den=mix(a["den"], b["den"]))


def g_of(fit, f):
    """G(j 2 pi f) = dI_up / q (A/C)."""
    x = 2j * np.pi * np.atleast_1d(f) / fit["w0"]
    return np.polyval(fit["num"][::-1], x) / np.polyval(fit["den"][::-1], x)


def state_space(fit):
    """(A, B, C) of dI_up / i_d = G(s) / s, in s and A."""
    num = np.asarray(fit["num"], float)[::-1]
    den = np.concatenate((np.asarray(fit["den"], float)[::-1], [0.0]))
    a, b, c, _ = signal.tf2ss(num / den[0], den / den[0])
    w0 = fit["w0"]
    return w0 * a, w0 * b[:, 0], c[0] / w0


def modes(fit):
    """The replica with its own feedback, k = 0 (up pumping: dI_up goes to vcp) and k = 1 (up idle or hold: into
    vdum): eigenvalues lam[k], (C V)[k] and (V^-1 B)[k], V[k], V^-1[k], complex. Raises if either is unstable."""
    A, B, C = state_space(fit)
    n = A.shape[0]
    lam = np.zeros((2, n), complex)
    cv = np.zeros((2, n), complex)
    vb = np.zeros((2, n), complex)
    V = np.zeros((2, n, n), complex)
    Vi = np.zeros((2, n, n), complex)
    for k in (0, 1):
        m = A + k * np.outer(B, C)
        l, v = np.linalg.eig(m)
        if k == 1 and np.any(l.real >= 0):
            raise ValueError(f"the replica loop is unstable: poles {l}")
        vi = np.linalg.inv(v)
        lam[k], V[k], Vi[k], cv[k], vb[k] = l, v, vi, C @ v, vi @ B
    return lam, cv, vb, V, Vi


def output_share(fit, f, d_up):
    """The small-signal output current of the pump against the held curve's, i_out / i_held, and the dummy
    current into vcpf against it, i_d / i_held, for phase errors at frequency f: the replica answers the dummy
    current -i_held + (1 - d_up) dI_up with dI_up = P (that current), P = G / s; d_up = t_up / T, up's share of
    a period in lock (averaged: the period is short against the replica's time constant)."""
    p = g_of(fit, f) / (2j * np.pi * np.atleast_1d(f))
    r = -p / (1 - (1 - d_up) * p)
    return 1 + d_up * r, (1 - d_up) * r - 1
