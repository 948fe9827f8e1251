"""The edge-by-edge loop: one step a reference, divider, reset or word edge (numba).

Between two edges every source is constant, so the filter moves exactly (model/filt.py's modes) and the
oscillator's phase is the integral of its measured law over that interval:

    theta_ck(t + h) = theta_ck(t) + (1/2) s f_osc(band, vbar) h,    vbar = (1/h) int vctrl dt (exact),

theta_ck in cycles of ck = f_osc / 2 (the divide-by-two's output that clocks the MMD and lo_count), s the
fault's frequency scale (1 + f_shift_ppm 1e-6; 0 with the oscillator off or dead). The error of taking f at
the mean vctrl is (1/2) f'' var(vctrl) within an interval: under 1 ppm for the ripple of this loop.

Divider (doc/interfaces.md, the MMD's ratio convention): the counter wraps when theta_ck has run P_k ck
cycles; its fdiv edge follows the wrap by t_div2 + t_cml2cmos + L / f_ck + t_mmd(P_k) (the measured delays as
Blocks.div gives them, keyed to the ratio of the cycle that the edge ends; L = Dividers.latency_ck, 1 with fdiv
retimed on ck, f_ck at the wrap); the cycle from fdiv edge k to k + 1 runs max(P, 4) with P the retime
register's value just before edge k, or just before edge k - 1 under the second of blocks.RATIO_CONVENTIONS;
the retime register takes the logic's word at rck = fdiv + t_rck(skew); the logic's word changes at
mclk = the reference's falling edge + t_mclk(skew).

Detector and pump: two flops, the reference's set by the reference's rising edge, the divider's by fdiv's;
when both are set, the reference's resets after r_ref and the divider's after r_div (tau1, or tau1 + tau2
for the side whose select is 1); an edge that finds its flop set or resetting is lost, as in the circuit. So
is an edge that sets its flop while the other flop still waits for its reset: the circuit clears the new one
within tau1 (cells/pfd_sr.sp: the tau1 path sees both q high, the tau2 path has already fired), while both
sources are on. A skewed loop that slips loses edges so, and its mean current takes the sign of the skew's
one-sided pulse whichever way the frequency is off.
The pump's current is +Icp while the reference's flop is set and -Icp while the divider's is; the measured
curve Q(e) (Blocks.pump.curve, e = t_div - t_ref of the pair) sets the charge of each pair exactly: the
difference Q(e) - Icp (e + r_ref - r_div) flows as a constant current from the second edge to the later
reset (the curve continued beyond its measured e along the line of its outer 1 ns, model/core.py). With hold, both switches are open: the pump's leakage
only, while the flops run on. A preset ties C1's node to the level through R_preset.

The pump's compliance: each side's current against vcp, measured with the replica free (Pump.compliance, the
model bench's DC sweeps at a few codes), as a share of its current at vmid, a_up(vcp) and a_dn(vcp), taken
at the pump code between the measured ones. The replica keeps the up current near Icp close to the rail
(cells/cp.sp), so the table, not a square law, sets where a slipping loop comes to rest. Blocks without the
table (the stand-in, the older files) take each stack as a square-law device out of saturation, the window's
headroom vsat_dn = Oscillator.vctrl_min above vss and vsat_up = vdd - Oscillator.vctrl_max below vdd:

    a(v, vs) = x (2 - x),   x = v / vs <= 1   (v = vcp for the down side, vdd - vcp for the up side),

to zero at the rail. The curve's residual current (measured at vmid, both sides on) is scaled by the mean of
the two shares. Outside the window the current is looked at again each DV_STEP of vcp (the filter's exact move
assumes a constant current between two looks).

State between calls lives in two arrays (S: float, X: the filter's node voltages) so that the plant
(model/plant.py, one reference period a call) and the rows' long runs share this one kernel.
"""

import numpy as np
from numba import njit

INF = 1e30
MAX_EDGES = 8

# S (float64 state)
TH, PCYC, T_FDIV, T_RCK, T_UPOFF, T_DNOFF, UPQ, DNQ, UPR, DNR, UP_T, DN_T, I_CORR, T_CORR, WORD, PREG, \
    COUNT, PHERR, RATIO_PEND, PNEXT, NS = range(21)
# PR (float64 parameters of a call)
(P_TREF, P_ICP, P_QSCALE, P_RREF, P_RDIV, P_TMCLK, P_TRCK, P_DCK, P_LEAK, P_LEVEL, P_FSCALE, P_HOLD,
 P_COUNT_EN, P_C0, P_V0, P_DV, P_REF_ON, P_VSAT_DN, P_VSAT_UP, P_VDD, P_LAT_CK, P_WORD_LAG, P_TAU1,
 NP) = range(24)

DV_STEP = 0.02     # V: outside the pump's window, vcp moves at most this much between two looks at its current


def new_state(theta0=0.0, word=10, preg=0):
    S = np.zeros(NS)
    S[TH] = theta0
    S[PCYC] = 4.0                  # P = 0 after reset: the MMD divides by 4
    for k in (T_FDIV, T_RCK, T_UPOFF, T_DNOFF, T_CORR):
        S[k] = INF
    S[WORD] = word
    S[PREG] = preg
    S[PNEXT] = preg
    S[PHERR] = np.nan
    return S


@njit(cache=False)
def _phi(x):
    """phi1(x) = (e^x - 1)/x and phi2(x) = (e^x - 1 - x)/x^2, accurate near 0."""
    if abs(x) < 1e-5:
        return 1.0 + x / 2 + x * x / 6, 0.5 + x / 6 + x * x / 24
    e = np.expm1(x)
    return e / x, (e - x) / (x * x)


@njit(cache=False)
def _advance(X, lam, V, Vinv, bm, u0, u1, h, out_x, z, iz):
    """Exact move of the filter over h with constant inputs (u0 A into vcp, u1 V preset level) into out_x
    (z, iz: work arrays); returns vbar, the mean of vctrl over the interval (node 2)."""
    n = X.shape[0]
    for m in range(n):
        acc = 0.0
        for j in range(n):
            acc += Vinv[m, j] * X[j]
        p1, p2 = _phi(lam[m] * h)
        b = bm[m, 0] * u0 + bm[m, 1] * u1
        z[m] = np.exp(lam[m] * h) * acc + h * p1 * b
        iz[m] = h * p1 * acc + h * h * p2 * b
    vint = 0.0
    for j in range(n):
        s = 0.0
        for m in range(n):
            s += V[j, m] * z[m]
        out_x[j] = s
    for m in range(n):
        vint += V[2, m] * iz[m]
    if h > 0:
        return vint / h
    return X[2]


@njit(cache=False)
def _sat(vds, vdsat):
    """The share of its saturated current that a source keeps with vds across it (square law): 1 in saturation,
    x (2 - x) in triode with x = vds / vdsat, 0 at vds <= 0."""
    if vds >= vdsat:
        return 1.0
    if vds <= 0.0:
        return 0.0
    x = vds / vdsat
    return x * (2.0 - x)


@njit(cache=False)
def _fosc(ftab, v0, dv, v):
    x = (v - v0) / dv
    k = int(np.floor(x))
    if k < 0:
        k = 0
    if k > ftab.shape[0] - 2:
        k = ftab.shape[0] - 2
    w = x - k
    return ftab[k] * (1 - w) + ftab[k + 1] * w


@njit(cache=False)
def _interp_clamped(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = np.searchsorted(xs, x) - 1
    w = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] * (1 - w) + ys[k + 1] * w


@njit(cache=False)
def run(S, X, PR, lam, V, Vinv, bm, ftab, q_e, q_dq, t_mmd, t_per, words, dth, qn,
        fd, nfd, count, pherr, cyc, vcp_end, vctrl_end, f_end, vcp_min, vcp_max, c_v, c_up, c_dn):
    """Advance len(t_per) reference periods. Period k runs from a reference rising edge to the next, t_per[k]
    long; the logic's word for it is words[k]; dth[k] (ck cycles) and qn[k] (C into vcp) are seeded noise
    added at its start (zeros for none). Outputs per period: fdiv edge times fd[k, :nfd[k]] (s after the
    period's reference edge), lo_count's count at the next reference edge, the last pair's phase error,
    the oscillator's cycles in the period, vcp and vctrl at its end, f_osc at its end, vcp's extremes.
    c_v, c_up, c_dn: the compliance table at this code (empty: the square law)."""
    tref = PR[P_TREF]
    icp = PR[P_ICP]
    hold = PR[P_HOLD] > 0.5
    level = PR[P_LEVEL]
    fs = PR[P_FSCALE]
    v0 = PR[P_V0]
    dv = PR[P_DV]
    xn = np.empty_like(X)
    wz = np.empty_like(X)
    wi = np.empty_like(X)
    for k in range(t_per.shape[0]):
        T = t_per[k]
        nfd[k] = 0
        cyc[k] = 0.0
        vmin = X[0]
        vmax = X[0]
        if PR[P_COUNT_EN] < 0.5:
            S[COUNT] = 0.0
        # noise at the period's start
        th_old = S[TH]
        S[TH] += dth[k]                      # the oscillator's own phase noise: ck phase, counted as cycles
        cyc[k] += 2.0 * dth[k]
        S[COUNT] += np.floor(S[TH]) - np.floor(th_old)
        X[0] += qn[k] / PR[P_C0]
        # the reference's rising edge at t = 0
        t = 0.0
        ref_on = PR[P_REF_ON] > 0.5          # 0: the reference is stopped (no edge, no mclk)
        if ref_on and S[UPQ] < 0.5 and S[UPR] < 0.5:
            S[UPQ] = 1.0
            S[UP_T] = 0.0
            if S[DNQ] > 0.5 and S[DNR] > 0.5:
                # the divider's flop still waits for its reset: this one is cleared with it (lost)
                S[UPR] = 1.0
                S[T_UPOFF] = PR[P_TAU1]
            elif S[DNQ] > 0.5 and S[DNR] < 0.5:
                e = S[DN_T] - 0.0
                S[PHERR] = e
                S[T_UPOFF] = PR[P_RREF]
                S[T_DNOFF] = PR[P_RDIV]
                S[UPR] = 1.0
                S[DNR] = 1.0
                if not hold:
                    dur = max(PR[P_RREF], PR[P_RDIV])
                    dq = _interp_clamped(e, q_e, q_dq) * PR[P_QSCALE] + 0.0
                    S[I_CORR] = dq / dur
                    S[T_CORR] = dur
        t_mclk = 0.5 * tref + PR[P_TMCLK]
        mclk_done = not ref_on
        while True:
            # the next scheduled edge
            tn = T
            ev = 0
            if not mclk_done and t_mclk < tn:
                tn = t_mclk
                ev = 1
            if S[T_FDIV] < tn:
                tn = S[T_FDIV]
                ev = 2
            if S[T_RCK] < tn:
                tn = S[T_RCK]
                ev = 3
            if S[T_UPOFF] < tn:
                tn = S[T_UPOFF]
                ev = 4
            if S[T_DNOFF] < tn:
                tn = S[T_DNOFF]
                ev = 5
            if S[T_CORR] < tn:
                tn = S[T_CORR]
                ev = 6
            if tn < t:
                tn = t
            # the current over [t, tn]: each source at its share of saturation at vcp (the pump's compliance)
            if hold:
                u0 = PR[P_LEAK]
            else:
                if c_v.shape[0] > 0:
                    a_dn = _interp_clamped(X[0], c_v, c_dn)
                    a_up = _interp_clamped(X[0], c_v, c_up)
                else:
                    a_dn = _sat(X[0], PR[P_VSAT_DN])
                    a_up = _sat(PR[P_VDD] - X[0], PR[P_VSAT_UP])
                u0 = icp * (a_up * S[UPQ] - a_dn * S[DNQ]) + 0.5 * (a_up + a_dn) * S[I_CORR]
                outside = X[0] < PR[P_VSAT_DN] or PR[P_VDD] - X[0] < PR[P_VSAT_UP]
                if outside and u0 != 0.0:
                    # outside the window the current follows vcp: short steps (DV_STEP of vcp each)
                    h_max = DV_STEP * PR[P_C0] / abs(u0)
                    if tn - t > h_max:
                        tn = t + h_max
                        ev = 7
            h = tn - t
            vbar = _advance(X, lam, V, Vinv, bm, u0, level, h, xn, wz, wi)
            dth_h = 0.5 * fs * _fosc(ftab, v0, dv, vbar) * h
            if S[TH] + dth_h >= S[PCYC]:
                # the divider's counter wraps inside: solve for the crossing
                rem = S[PCYC] - S[TH]
                hc = rem / max(0.5 * fs * _fosc(ftab, v0, dv, X[2]), 1.0)
                if hc > h:
                    hc = h
                if rem <= 0.0:                   # a noise step already took the phase past the wrap
                    rem = 0.0
                    hc = 0.0
                for _ in range(8 if hc > 0.0 else 0):
                    vb = _advance(X, lam, V, Vinv, bm, u0, level, hc, xn, wz, wi)
                    fr = 0.5 * fs * _fosc(ftab, v0, dv, vb)
                    g = fr * hc - rem
                    hn = hc - g / fr
                    if hn < 0.0:
                        hn = 0.5 * hc
                    if hn > h:
                        hn = h
                    if abs(hn - hc) < 1e-19:
                        hc = hn
                        break
                    hc = hn
                _advance(X, lam, V, Vinv, bm, u0, level, hc, xn, wz, wi)
                for j in range(X.shape[0]):
                    X[j] = xn[j]
                th_at = max(S[TH], S[PCYC])
                S[COUNT] += np.floor(th_at) - np.floor(S[TH])
                cyc[k] += 2.0 * rem
                p = int(S[PCYC])
                t_lat = PR[P_LAT_CK] / max(0.5 * fs * _fosc(ftab, v0, dv, X[2]), 1.0)
                S[T_FDIV] = t + hc + PR[P_DCK] + t_lat + t_mmd[p]
                S[RATIO_PEND] = p
                S[TH] = th_at - S[PCYC]
                S[PCYC] = INF
                t = t + hc
                if X[0] < vmin:
                    vmin = X[0]
                if X[0] > vmax:
                    vmax = X[0]
                continue
            for j in range(X.shape[0]):
                X[j] = xn[j]
            S[COUNT] += np.floor(S[TH] + dth_h) - np.floor(S[TH])
            S[TH] += dth_h
            cyc[k] += 2.0 * dth_h
            t = tn
            if X[0] < vmin:
                vmin = X[0]
            if X[0] > vmax:
                vmax = X[0]
            if ev == 0:
                break
            if ev == 1:
                S[WORD] = words[k]
                mclk_done = True
            elif ev == 2:
                # fdiv rising edge: the new cycle's ratio, the retime's clock, the detector
                if nfd[k] < fd.shape[1]:
                    fd[k, nfd[k]] = t
                nfd[k] += 1
                S[T_FDIV] = INF
                if PR[P_WORD_LAG] > 0.5:
                    S[PCYC] = max(S[PNEXT], 4.0)
                    S[PNEXT] = S[PREG]
                else:
                    S[PCYC] = max(S[PREG], 4.0)
                S[T_RCK] = t + PR[P_TRCK]
                if S[DNQ] < 0.5 and S[DNR] < 0.5:
                    S[DNQ] = 1.0
                    S[DN_T] = t
                    if S[UPQ] > 0.5 and S[UPR] > 0.5:
                        S[DNR] = 1.0
                        S[T_DNOFF] = t + PR[P_TAU1]
                    elif S[UPQ] > 0.5 and S[UPR] < 0.5:
                        e = t - S[UP_T]
                        S[PHERR] = e
                        S[T_UPOFF] = t + PR[P_RREF]
                        S[T_DNOFF] = t + PR[P_RDIV]
                        S[UPR] = 1.0
                        S[DNR] = 1.0
                        if not hold:
                            dur = max(PR[P_RREF], PR[P_RDIV])
                            dq = _interp_clamped(e, q_e, q_dq) * PR[P_QSCALE]
                            S[I_CORR] = dq / dur
                            S[T_CORR] = t + dur
            elif ev == 3:
                S[PREG] = S[WORD]
                S[T_RCK] = INF
            elif ev == 4:
                S[UPQ] = 0.0
                S[UPR] = 0.0
                S[T_UPOFF] = INF
            elif ev == 5:
                S[DNQ] = 0.0
                S[DNR] = 0.0
                S[T_DNOFF] = INF
            elif ev == 6:
                S[I_CORR] = 0.0
                S[T_CORR] = INF
            # ev == 7: a step of vcp outside the pump's window, no edge
        # the period's end: times move to the next period's origin
        for j in (T_FDIV, T_RCK, T_UPOFF, T_DNOFF, T_CORR):
            if S[j] < INF:
                S[j] -= T
        S[UP_T] -= T
        S[DN_T] -= T
        if PR[P_COUNT_EN] < 0.5:
            S[COUNT] = 0.0
        count[k] = S[COUNT]
        pherr[k] = S[PHERR]
        vcp_end[k] = X[0]
        vctrl_end[k] = X[2]
        f_end[k] = fs * _fosc(ftab, v0, dv, X[2])
        vcp_min[k] = vmin
        vcp_max[k] = vmax
