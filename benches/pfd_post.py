"""pfd_post: the detector's figures from the pfd bench's waveforms (benches/pfd.sp, pfd_STATE.raw).

Every cycle k is read from the waveforms themselves: r_k the reference's rising edge, d_k the divider's, e_k =
d_k - r_k; its window runs from 0.15 ns after its first edge to 0.15 ns after the next cycle's first edge.
    tau1_ns           dn's on-time (integral of v(dn) / vdd) in (0,0) at e = +0.1 ns: the later flop's pulse,
                      the shortest the pump sees
    tau2_ns           up's on-time in (1,1) at e = 0 less tau1
    dz_ps             dead zone: the charge of that (0,0) cycle off the line through the (0,0) cycles at e = 0.1 -+
                      1.38 ns and -0.7 ns, as on-time at the pump's current
    lock_ST_ns        e where the pump's charge a cycle crosses zero, ST in 00 11 01 10
    icp_ST_ua         the charge's slope against e over the span (the pump's current)
    lin_ST_ps         largest departure of the charge from its least-squares line over the span, as on-time
                      at that slope (fC / uA = ns); the span is the lock point -+ 1.58 ns (the MASH's 1.38 ns
                      and 0.2 ns) in the skewed states, -+ 0.5 ns in (0,0) and (1,1) (the sweep's scale 0.3)
    lin_ST_fc         the same in fC
    kink_margin_ns    least distance, over the skewed states' cycles in the span and both flops, from a
                      flop's reset (rb falling) to the nearest rising edge of its clock (ref, div); the falling edges'
                      effect (capacitive, on the stack's bottom node) shows in lin_01
    kink_ST_ns        the same, one state
    rearm_margin_ns   least time, over every cycle of every state, from the later reset's release (RESET_B
                      rising) to the next edge of either input
    lost_edges        input edges (ref or div rising) not followed within 0.8 ns by their flop's output rising,
                      plus cycles whose output does not rise exactly once a flop (cycles 1 on: cycle 0 follows the
                      operating point and the select lines' change at 1 ns)
    pfd_slips         check cycles (e = -+1.38 ns about s) whose charge lies off the span's line by more than
                      0.3 ns of on-time, plus lost_edges
    mclk_delay_ST_ns  ref falling to mclk rising; rck_delay_ST_ns div rising to rck rising (cycle 1, e = 0)
    pfd_power_mw      the detector's supply power (vsup), worst state, over the check cycles
    charge_read_ST    1 when the pump's charge crossed zero over the sweep; 0: the figures of that state are read
                      from the on-times at the pump's switches (up's less dn's, as charge at 100 uA)
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.lib.spice_raw import crossings, read_raw  # noqa: E402

T = 1.0 / 144e6
SPAN = {"00": 0.5e-9, "11": 0.5e-9, "01": 1.58e-9, "10": 1.58e-9}
N_SWEEP = 13                  # the skewed states' sweep: cycles 7 .. 19 (benches/pfd.sp's nsw)
FIRST_SWEEP = 7
CHECK = range(2, 6)           # e = +1.38, -1.38, +1.38, -1.38 ns about s
N_CYC = {"00": 7, "11": 7, "01": FIRST_SWEEP + N_SWEEP, "10": FIRST_SWEEP + N_SWEEP}   # whole cycles run
OUT_MAX = 0.8e-9


def cum(t, y):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))


def state(run_dir, st):  # noqa: C901
    raw = read_raw(run_dir / f"pfd_{st}.raw")
    t = raw["time"]
    vdd = float(np.max(raw["v(ref)"]))
    h = vdd / 2
    r = crossings(t, raw["v(ref)"], h)
    d = crossings(t, raw["v(div)"], h)
    m = min(r.size, d.size)
    n = min(m, N_CYC[st])
    nxt = min(r[n], d[n]) if m > n else None     # the first edge of the cycle after the last one read
    r, d = r[:n], d[:n]
    e = d - r
    first = np.minimum(r, d)
    # a cycle's charge runs to 0.15 ns after the next cycle's first edge: the next pulses reach the pump 0.2 ns or
    # more after their edge, and the pump's tail after a late pulse is counted with its own cycle
    bounds = list(first + 0.15e-9) + [min((nxt if nxt is not None else first[-1] + T) + 0.15e-9, t[-1])]
    cq = cum(t, raw["i(vmeas)"])
    cu = cum(t, raw["v(up)"]) / vdd
    cd = cum(t, raw["v(dn)"]) / vdd
    cp = cum(t, -raw["i(vsup)"] * vdd)
    at = lambda c, x: float(np.interp(x, t, c))  # noqa: E731
    q = np.array([at(cq, b) - at(cq, a) for a, b in zip(bounds[:-1], bounds[1:])])
    tu = np.array([at(cu, b) - at(cu, a) for a, b in zip(bounds[:-1], bounds[1:])])
    td = np.array([at(cd, b) - at(cd, a) for a, b in zip(bounds[:-1], bounds[1:])])
    ck = list(CHECK)
    pw = (at(cp, bounds[ck[-1] + 1]) - at(cp, bounds[ck[0]])) / (bounds[ck[-1] + 1] - bounds[ck[0]])
    # edges of the outputs, resets and clocks
    qr_up, qd_up = crossings(t, raw["v(xdut.qr)"], h), crossings(t, raw["v(xdut.qd)"], h)
    rbr_f, rbd_f = crossings(t, raw["v(xdut.rbr)"], h, rising=False), crossings(t, raw["v(xdut.rbd)"], h, rising=False)
    rbr_r, rbd_r = crossings(t, raw["v(xdut.rbr)"], h), crossings(t, raw["v(xdut.rbd)"], h)
    ref_f = crossings(t, raw["v(ref)"], h, rising=False)
    ckr, ckd = r, d    # pfd_ff acts on rising edges only (its falling edge reaches the stack's bottom node)
    lost = 0
    rearm, kink = [], []
    for k in range(n):
        a, b = bounds[k], bounds[k + 1]
        late = max(r[k], d[k])
        a0, b0 = a - 0.2e-9, b - 0.2e-9      # edges to edges: each flop's q rises once a cycle
        okr = np.sum((qr_up > r[k]) & (qr_up <= r[k] + OUT_MAX)) == 1 and np.sum((qr_up > a0) & (qr_up <= b0)) == 1
        okd = np.sum((qd_up > d[k]) & (qd_up <= d[k] + OUT_MAX)) == 1 and np.sum((qd_up > a0) & (qd_up <= b0)) == 1
        if k > 0:     # cycle 0 follows the operating point and the select's change at 1 ns: not read
            lost += (not okr) + (not okd)
        # the later release of the two resets, after this cycle's later edge
        rel = [x[x > late][0] for x in (rbr_r, rbd_r) if (x > late).any()]
        if 0 < k and k + 1 < n and len(rel) == 2:
            rearm.append(min(r[k + 1], d[k + 1]) - max(rel))
        # each flop's reset against its own clock's edges
        ks = []
        for fall, edges in ((rbr_f, ckr), (rbd_f, ckd)):
            m = fall[(fall > late - 0.1e-9) & (fall < b)]
            if m.size:
                ks.append(float(np.min(np.abs(edges - m[0]))))
        kink.append(min(ks) if ks else np.nan)
    # mclk and rck delays in cycle 1 (e = s)
    mc = crossings(t, raw["v(mclk)"], h)
    rk = crossings(t, raw["v(rck)"], h)
    rf1 = ref_f[ref_f > r[1]][0]
    mclk = mc[mc > rf1][0] - rf1
    rck = rk[rk > d[1]][0] - d[1]
    return dict(e=e, q=q, tu=tu, td=td, power=pw, lost=lost, rearm=np.array(rearm), kink=np.array(kink),
                mclk=mclk, rck=rck)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    res = {st: state(run_dir, st) for st in ("00", "11", "01", "10")}
    out = {}
    tau1 = res["00"]["td"][1]
    tau2 = res["11"]["tu"][1] - tau1
    out["tau1_ns"] = tau1 * 1e9
    out["tau2_ns"] = tau2 * 1e9
    slips = 0
    kink_all = []
    for st, s in res.items():
        e, q = s["e"], s["q"]
        out[f"rearm_{st}_ns"] = float(np.min(s["rearm"])) * 1e9
        out[f"mclk_delay_{st}_ns"] = s["mclk"] * 1e9
        out[f"rck_delay_{st}_ns"] = s["rck"] * 1e9
        out[f"pfd_power_{st}_mw"] = s["power"] * 1e3
        if st in ("00", "11"):
            continue
        sw = np.arange(FIRST_SWEEP, FIRST_SWEEP + N_SWEEP)
        es, qs = e[sw], q[sw]
        j = np.nonzero(np.diff(np.sign(qs)) != 0)[0]
        out[f"charge_read_{st}"] = int(j.size > 0)
        if j.size == 0:
            # the pump's charge does not follow e (its held replica loop off its lock point): read the on-times
            # at the pump's switches instead, up's less dn's, as charge at 100 uA
            print(f"pfd_post: state {st}: the charge does not change sign over the sweep; on-times read",
                  file=sys.stderr)
            q = (s["tu"] - s["td"]) * 100e-6
            qs = q[sw]
            j = np.nonzero(np.diff(np.sign(qs)) != 0)[0]
        j = j[np.argmin(np.abs(es[j] - e[1]))]
        lock = es[j] - qs[j] * (es[j + 1] - es[j]) / (qs[j + 1] - qs[j])
        s["qc"] = q
        m = np.abs(es - lock) <= SPAN[st] + 1e-12
        k = np.polyfit(es[m], qs[m], 1)
        dev = np.max(np.abs(qs[m] - np.polyval(k, es[m])))
        out[f"lock_{st}_ns"] = lock * 1e9
        out[f"icp_{st}_ua"] = k[0] * 1e6
        out[f"lin_{st}_ps"] = dev / k[0] * 1e12
        out[f"lin_{st}_fc"] = dev * 1e15
        out[f"span_points_{st}"] = int(np.sum(m))
        for c in CHECK:
            if abs(s["qc"][c] - np.polyval(k, e[c])) / k[0] > 0.3e-9:
                slips += 1
        if st in ("01", "10"):
            kk = s["kink"][sw][m]
            out[f"kink_{st}_ns"] = float(np.nanmin(kk)) * 1e9
            kink_all.append(float(np.nanmin(kk)))
    icp = (out["icp_01_ua"] + out["icp_10_ua"]) / 2 * 1e-6
    if not (out["charge_read_01"] and out["charge_read_10"]):
        for st in ("00", "11"):
            res[st]["q"] = (res[st]["tu"] - res[st]["td"]) * icp
    e0, q0 = res["00"]["e"], res["00"]["q"]
    kz = np.polyfit(e0[2:7], q0[2:7], 1)
    out["dz_ps"] = abs(q0[1] - np.polyval(kz, e0[1])) / icp * 1e12
    for st in ("00", "11"):
        # the unskewed states lock at e = 0: a check cycle's charge against icp e
        for c in CHECK:
            if abs(res[st]["q"][c] / icp - res[st]["e"][c]) > 0.3e-9:
                slips += 1
    lost = sum(s["lost"] for s in res.values())
    out["kink_margin_ns"] = min(kink_all) * 1e9
    out["rearm_margin_ns"] = min(out[f"rearm_{st}_ns"] for st in res)
    out["lost_edges"] = lost
    out["pfd_slips"] = slips + lost
    out["pfd_power_mw"] = max(out[f"pfd_power_{st}_mw"] for st in res)
    out["pfd_states_run"] = len(res)
    for name, v in out.items():
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
