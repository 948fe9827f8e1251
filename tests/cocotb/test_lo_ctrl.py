"""cocotb tests of lo_ctrl closed around the model's plant (toplevel lo_ctrl_tb; tests/cocotb/lo_harness.py).

The cases of the logic bench (lo_synth's issue for release 2, item 4): every channel tunes and locks; the
calibration cases that cannot succeed (NO_BAND, TRIM_RANGE, NO_OSC); the reference stopped in every sequencer
state (DR9); a lock timeout; a slow drift after lock that ends in LOST_LOCK and a new search (DR12); the trim
table filled at -40 C and used at 85 C (design review, SR1); refused register values; the band and trim
overrides with the skew held (integer mode at (1,1)); integer mode tuned after a fractional tune, FRAC left
at the channel's value. The model bench runs release_phases on its own blocks: LS released at 64 phases of the
divider. Each test writes one line of what it saw to $LOGIC_RESULTS (a JSON-lines file) for
benches/logic.py.
Limits are counts of reference periods (one period 6.944 ns), never times.
"""

import json
import os

import cocotb
import numpy as np

from lo_harness import (A_BAND, A_CTRL, A_FRAC, A_ID, A_LOCKTO, A_LOCKW, A_MODE, A_NINT, A_PSETTLE, A_SETTLE, A_SKEW,
                        A_STATUS, A_TBLIDX, A_TRIM, A_TRIMK, A_WRETRIM, A_WSRCH, A_WTRIM, CMD_CLEAR, CMD_STOP,
                        CMD_TUNE, S, STATES, T_REF, TRIM_K_GHZ, Harness, load_blocks)
from model.channels import CHANNELS, F_REF, channel

FRAC_MAX = 7046430
POWERUP_MAX = 60000            # periods: bias 144, oscillator 144, fill 32 x (2 x (128 + 512 + 3) + 23): 41.7k
TUNE_MAX = 6000                # periods from TUNE to LOCKED or FAIL
LOCK_LIMIT = 2880              # periods: 20 us, the lock_time row (band search and trim included)


def record(name, ok, h=None, **what):
    """One JSON line for the bench; with the harness h, its output-rule violations join the case (and fail it)."""
    if h is not None:
        what["rule_violations"] = len(h.violations)
        if h.violations:
            ok = False
            what["first_violation"] = list(h.violations[0])
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps({"case": name, "pass": bool(ok), **what}) + "\n")
    assert h is None or not h.violations, f"{name}: output rules broken: {h.violations[:5]}"


def f_target(ch_or_n):
    n = ch_or_n if isinstance(ch_or_n, float) else ch_or_n.n_programmed
    return 2 * F_REF * n


async def power_up(dut, corner="tt", seed=1, fast_fill=False):
    """Reset, then the power-up sequence to IDLE. fast_fill: the trim window set to 2^7 periods right after
    the reset (before the fill starts at 288 periods), for cases that do not judge the trim."""
    blocks, src = load_blocks(corner)
    dut._log.info("blocks: %s", src)
    h = Harness(dut, blocks, seed=seed)
    h.blocks_src = src
    await h.start()
    if fast_fill:
        await h.write(A_WTRIM, 7)
    ok = await h.until(lambda: h.state() == S["IDLE"], POWERUP_MAX, step=256)
    assert ok, f"power-up did not reach IDLE in {POWERUP_MAX} periods (state {STATES.get(h.state())})"
    return h


async def tune(h, frac=None, max_periods=TUNE_MAX):
    """TUNE (after FRAC if given); n at the command's last sclk edge; True if LOCKED or FAIL was reached."""
    if frac is not None:
        await h.write(A_FRAC, frac)
    await h.write(A_CTRL, CMD_TUNE)
    n0 = h.n
    await h.until(lambda: h.state() not in (S["LOCKED"], S["FAIL"]), 8, step=1)   # leaves the old state
    ok = await h.until(lambda: h.state() in (S["LOCKED"], S["FAIL"]), max_periods, step=8)
    return ok, n0


async def clear(h):
    await h.write(A_CTRL, CMD_CLEAR)
    await h.periods(4)


# ---- every channel tunes and locks ------------------------------------------------------------------------

@cocotb.test()
async def channels_lock(dut):
    """Every channel LA..LW from the one before: LOCKED, no failure, lock (the LO within 50 ppm, read from
    the divider's phase) within 2880 periods (20 us) of TUNE, the error over 256 periods after lock; and each
    tune's pump code that of the trim rule (DR3, rtl/trim.sv) from the oscillator as its TRIM windows ran it
    (rule_code: the whole ladder's chord, or its half's for a lock point in an outer quarter)."""
    h = await power_up(dut)
    rows, bad, off_rule = [], [], []
    for ch in CHANNELS:
        ok, n0 = await tune(h, ch.frac)
        await h.periods(384)
        st = await h.status()
        ts = await h.tune_status()
        lt = h.lock_time_periods(n0)
        err = h.last_err_ppm()
        want, tol = rule_code(h, ts["band"], n0) or (None, None)
        vc = [o["vctrl"] for n, _, o, _ in h.log[-256:]]
        good = (ok and st["state"] == "LOCKED" and h.ctl()["lock"] == 1 and not st["fails"]
                and lt is not None and lt <= LOCK_LIMIT and abs(err) <= 50)
        rows.append({"ch": ch.name, "band": ts["band"], "icp": ts["icp"], "skew": f"{ts['sel_r']}{ts['sel_d']}",
                     "near_edge": ts["near_edge"], "rule": None if want is None else round(want, 1),
                     "lock_us": None if lt is None else round(lt * T_REF * 1e6, 2), "err_ppm": round(err, 1),
                     "vctrl": round(sum(vc) / len(vc), 3), "state": st["state"], "fails": st["fails"]})
        dut._log.info("%s", rows[-1])
        if not good:
            bad.append(ch.name)
        if want is None or abs((20 + ts["icp"]) / (20 + want) - 1) > tol:
            off_rule.append(ch.name)
        await clear(h)
    h.stop("channels_lock")
    lock_us = [r["lock_us"] for r in rows if r["lock_us"] is not None]
    record("channels_lock", h=h, ok=not bad and not off_rule, blocks=h.blocks_src,
           channels_locked=len(rows) - len(bad), near_edge=[r["ch"] for r in rows if r["near_edge"]],
           lock_time_us_max=max(lock_us) if lock_us else None, missed=bad, off_rule=off_rule, rows=rows)
    assert not bad, f"channels not locked within 20 us and 50 ppm: {bad}"
    assert not off_rule, f"pump codes off the trim rule: {off_rule}"


# ---- one channel released at every phase of the divider ----------------------------------------------------

RELEASES = 64
RELEASE_CHANNEL = "LS"
PHASE_WAIT_MAX = 4000          # periods in IDLE for the divider's edge to reach the next phase


@cocotb.test()
async def release_phases(dut):
    """LS tuned RELEASES times from the power-up fill, each TUNE issued when the divider's edge stands at the
    next 1/RELEASES of the reference period (the held LO at vmid drifts against the reference). From TUNE to
    the release every step takes the same periods, so the releases meet the divider at as many phases. Every
    tune must be LOCKED within 2880 periods (20 us) of TUNE with the LO within 50 ppm. The phase recorded is
    the divider's first edge after the release, in reference periods."""
    h = await power_up(dut)
    ch = channel(RELEASE_CHANNEL)
    await h.write(A_FRAC, ch.frac)
    rows, bad = [], []
    for k in range(RELEASES):
        await h.write(A_CTRL, CMD_STOP)
        await clear(h)
        await h.periods(512)
        target = k / RELEASES

        def at_target():
            fd = h.log[-1][2]["fdiv"]
            return bool(fd) and (fd[0] / T_REF - target) % 1.0 < 1.0 / (2 * RELEASES)
        await h.until(at_target, PHASE_WAIT_MAX, step=1)
        ok, n0 = await tune(h)
        await h.periods(384)
        st = await h.status()
        ts = await h.tune_status()
        lt = h.lock_time_periods(n0)
        err = h.last_err_ppm()
        rel = next((i for i, (n, c, o, _) in enumerate(h.log) if n > n0 and c["hold"] == 0), None)
        phase = vcp_range = None
        if rel is not None:
            fd = next((o["fdiv"][0] for _, _, o, _ in h.log[rel:] if o["fdiv"]), None)
            phase = None if fd is None else round(fd / T_REF, 3)
            vcp_range = [round(min(o["vcp_min"] for _, _, o, _ in h.log[rel:]), 3),
                         round(max(o["vcp_max"] for _, _, o, _ in h.log[rel:]), 3)]
        good = (ok and st["state"] == "LOCKED" and not st["fails"] and lt is not None and lt <= LOCK_LIMIT
                and abs(err) <= 50)
        rows.append({"k": k, "phase": phase, "band": ts["band"], "icp": ts["icp"],
                     "skew": f"{ts['sel_r']}{ts['sel_d']}",
                     "lock_us": None if lt is None else round(lt * T_REF * 1e6, 2),
                     "vcp": vcp_range, "err_ppm": round(err, 1), "state": st["state"], "fails": st["fails"]})
        dut._log.info("%s", rows[-1])
        if not good:
            bad.append(k)
    h.stop("release_phases")
    lock_us = [r["lock_us"] for r in rows if r["lock_us"] is not None]
    record("release_phases", h=h, ok=not bad, blocks=h.blocks_src, channel=RELEASE_CHANNEL, releases=len(rows),
           missed=bad, lock_time_us_max=max(lock_us) if lock_us else None, rows=rows)
    assert not bad, f"{RELEASE_CHANNEL}: releases {bad} not locked within 20 us and 50 ppm"


# ---- calibration that cannot succeed ----------------------------------------------------------------------

@cocotb.test()
async def no_band(dut):
    """Integer mode at 12 (LO 1728 MHz, above every band) and at 8 (1152 MHz, below): NO_BAND, FAIL, hold."""
    h = await power_up(dut, fast_fill=True)
    await h.write(A_MODE, 0)
    seen = {}
    for nint in (12, 8):
        await h.write(A_NINT, nint)
        ok, _ = await tune(h)
        st = await h.status()
        c = h.ctl()
        seen[nint] = (st["state"], st["fails"], c["hold"], c["lock"])
        dut._log.info("integer %d: %s, hold %d lock %d", nint, st, c["hold"], c["lock"])
        await clear(h)
    h.stop("no_band")
    good = all(s == ("FAIL", ["NO_BAND"], 1, 0) for s in seen.values())
    record("no_band", h=h, ok=good, seen={str(k): v for k, v in seen.items()})
    assert good, f"expected FAIL, NO_BAND, hold 1, lock 0: {seen}"


@cocotb.test()
async def trim_range(dut):
    """The trim constant at 256 (codes far below 0): TRIM_RANGE, FAIL, hold; then a trim override of 60
    tunes the same channel to LOCKED with icp 60."""
    h = await power_up(dut, fast_fill=True)
    await h.write(A_TRIMK, 256)
    ok, _ = await tune(h, channel("LK").frac)
    st1 = await h.status()
    hold1 = h.ctl()["hold"]
    await clear(h)
    await h.write(A_TRIM, 0x80 | 60)
    ok2, _ = await tune(h)
    st2 = await h.status()
    ts2 = await h.tune_status()
    h.stop("trim_range")
    good = (st1["state"] == "FAIL" and st1["fails"] == ["TRIM_RANGE"] and hold1 == 1
            and st2["state"] == "LOCKED" and not st2["fails"] and ts2["icp"] == 60)
    record("trim_range", h=h, ok=good, first=[st1["state"], st1["fails"]], override=[st2["state"], ts2["icp"]])
    assert good, f"TRIM_RANGE case: {st1}; override: {st2} {ts2}"


@cocotb.test()
async def no_osc(dut):
    """No oscillator at power-up: the fill's first window counts nothing: NO_OSC, FAIL, hold. Then the
    oscillator back, FILL and a tune lock; the oscillator dying in lock: slips (LOST_LOCK), a new search
    that counts nothing: NO_OSC."""
    blocks, src = load_blocks("tt")
    h = Harness(dut, blocks, seed=2)
    h.plant.faults["osc_dead"] = True
    await h.start()
    await h.write(A_WTRIM, 7)
    ok = await h.until(lambda: h.state() == S["FAIL"], 4000)
    st1 = await h.status()
    hold1 = h.ctl()["hold"]
    h.plant.faults["osc_dead"] = False
    await clear(h)
    await h.write(A_CTRL, 4)                                  # FILL
    await h.until(lambda: h.state() == S["IDLE"], POWERUP_MAX, step=256)
    ok2, _ = await tune(h, channel("LF").frac)
    st2 = await h.status()
    h.plant.faults["osc_dead"] = True
    await h.until(lambda: h.state() == S["FAIL"], 4000)
    st3 = await h.status()
    hold3 = h.ctl()["hold"]
    h.stop("no_osc")
    good = (st1["state"] == "FAIL" and st1["fails"] == ["NO_OSC"] and hold1 == 1 and st2["state"] == "LOCKED"
            and st3["state"] == "FAIL" and set(st3["fails"]) == {"NO_OSC", "LOST_LOCK"} and hold3 == 1)
    record("no_osc", h=h, ok=good, powerup=[st1["state"], st1["fails"]], relock=st2["state"],
           dead_in_lock=[st3["state"], st3["fails"]])
    assert good, f"no oscillator: {st1}; back: {st2}; dead in lock: {st3}"


# ---- the reference stopped in every state (DR9) -------------------------------------------------------------

async def stop_ref(h, periods=64):
    """Stop the reference for `periods` of the time base; return what was seen while it was away, and the
    periods from the stop to hold (0: hold already stood) with vctrl's move over them."""
    h.set_ref(False)
    n_stop = h.n
    await h.periods(periods)
    c = h.ctl()
    st = await h.status()                 # on sclk, with no reference
    h.set_ref(True)
    after = [(n, c2["hold"], o["vctrl"]) for n, c2, o, _ in h.log if n >= n_stop]
    n_hold = next((n for n, hd, _ in after if hd), None)
    v0 = after[0][2]
    v_hold = next((v for n, hd, v in after if hd), None)
    return {"hold": c["hold"], "lock": c["lock"], "irq": c["irq"], "no_ref": st["no_ref"],
            "state": st["state"], "to_hold": None if n_hold is None else n_hold - n_stop,
            "dvctrl_mv": None if v_hold is None else round(1e3 * (v_hold - v0), 1)}


@cocotb.test()
async def ref_stopped(dut):
    """The reference stopped for 64 periods in each sequencer state. While it is away: hold 1 (within 16
    periods where the loop ran: refmon's watchdog, DR9), lock 0, and
    (where the oscillator runs, so refmon has its clock) NO_REF read on sclk and irq; the sequencer stands in
    its state. After it returns: the start-up or the tune starts its phase again and ends in IDLE or
    LOCKED, NO_REF recorded. In BIAS the oscillator is off and refmon has no clock: hold 1 and the state read
    on sclk is all that can be seen."""
    blocks, src = load_blocks("tt")
    h = Harness(dut, blocks, seed=3)
    await h.start()
    res, bad = {}, []

    def judge(name, seen, end_state, expect_noref=True):
        # hold within 16 periods of the stop (refmon's 10 fdiv edges and the first period's edge; DR9: vctrl
        # runs to a rail in 0.2 us, 29 periods)
        ok = (seen["hold"] == 1 and seen["lock"] == 0 and seen["state"] == name
              and seen["to_hold"] is not None and seen["to_hold"] <= 16)
        if expect_noref:
            ok = ok and seen["no_ref"] == 1 and seen["irq"] == 1
        seen["after"] = end_state
        res[name] = seen
        h.dut._log.info("reference stopped in %s: %s", name, seen)
        return ok

    async def settle_to(states, max_p):
        await h.until(lambda: h.state() in [S[s] for s in states], max_p, step=16)
        return STATES.get(h.state())

    # power-up states
    await h.until(lambda: h.state() == S["BIAS"], 10, step=1)
    seen = await stop_ref(h)
    await h.write(A_WTRIM, 7)
    if not judge("BIAS", seen, None, expect_noref=False):
        bad.append("BIAS")
    for name, then in (("OSC", "FILL"), ("FILL", "IDLE")):
        await h.until(lambda: h.state() == S[name], 4000, step=1)
        await h.periods(40)
        seen = await stop_ref(h)
        end = await settle_to([then], POWERUP_MAX)       # OSC: the start-up again; FILL: the fill again
        st = await h.status()
        if not (judge(name, seen, end) and end == then and "NO_REF" in st["fails"]):
            bad.append(name)
        await clear(h)
    await h.until(lambda: h.state() == S["IDLE"], POWERUP_MAX, step=64)
    seen = await stop_ref(h)
    end = await settle_to(["IDLE"], 64)
    if not (judge("IDLE", seen, end) and end == "IDLE"):
        bad.append("IDLE")
    await clear(h)
    # tune states
    await h.write(A_FRAC, channel("LK").frac)
    for name in ("SEARCH", "TRIM", "RELEASE", "LOCKWAIT", "LOCKED"):
        await h.write(A_CTRL, CMD_TUNE)
        await h.until(lambda: h.state() == S[name], TUNE_MAX, step=1)
        await h.periods(8)
        seen = await stop_ref(h)
        end = await settle_to(["LOCKED", "FAIL"], TUNE_MAX)
        st = await h.status()
        ok = judge(name, seen, end) and end == "LOCKED" and "NO_REF" in st["fails"]
        if not ok:
            bad.append(name)
        await clear(h)
    # a failure stands: FAIL
    await h.write(A_TRIMK, 256)
    await h.write(A_CTRL, CMD_TUNE)
    await h.until(lambda: h.state() == S["FAIL"], TUNE_MAX, step=8)
    seen = await stop_ref(h)
    end = await settle_to(["FAIL"], 64)
    if not (judge("FAIL", seen, end) and end == "FAIL"):
        bad.append("FAIL")
    h.stop("ref_stopped")
    record("ref_stopped", h=h, ok=not bad, missed=bad, seen=res)
    assert not bad, f"reference stopped: wrong in {bad}"


# ---- lock timeout ---------------------------------------------------------------------------------------------

@cocotb.test()
async def lock_timeout(dut):
    """The lock timeout at 2 x 64 periods, shorter than the lock detector's three 128-period windows:
    LOCK_TIMEOUT, FAIL, hold, the MASH stopped (word = 10). Then the default timeout locks."""
    h = await power_up(dut, fast_fill=True)
    await h.write(A_LOCKTO, 2)
    ok, _ = await tune(h, channel("LR").frac)
    st1 = await h.status()
    c1 = h.ctl()
    await clear(h)
    await h.write(A_LOCKTO, 32)
    ok2, _ = await tune(h)
    st2 = await h.status()
    h.stop("lock_timeout")
    good = (st1["state"] == "FAIL" and st1["fails"] == ["LOCK_TIMEOUT"] and c1["hold"] == 1
            and c1["word"] == 10 and st2["state"] == "LOCKED" and not st2["fails"])
    record("lock_timeout", h=h, ok=good, first=[st1["state"], st1["fails"], c1["hold"]], then=st2["state"])
    assert good, f"lock timeout: {st1} {c1}; then {st2}"


# ---- drift after lock (DR12) ------------------------------------------------------------------------------------

DRIFT_MAX = 32000             # periods of drift at most (2 ppm each)


@cocotb.test()
async def drift(dut):
    """Locked on LK, the oscillator drifts up by 2 ppm a period (288 ppm/us, slow against the 1 MHz loop): the
    loop pulls vctrl down, past the pump's window into the down source's triode (model/loop.py, the pump's
    compliance), until near vss the down current no longer holds the lock point: slips, LOST_LOCK, a new
    search, LOCKED again in another band within 50 ppm. The drift stops at the first LOST_LOCK and stays.
    DRIFT_MAX periods (64000 ppm) bound it: below the window the loop follows the oscillator's curve continued
    along its end tangent (model/osc.py); with the tt blocks and an ideal preset the lock went at +25852 ppm,
    vctrl 0.076 V."""
    h = await power_up(dut, fast_fill=True)
    ok, _ = await tune(h, channel("LK").frac)
    ts1 = await h.tune_status()
    await h.periods(256)
    shift, lost_at = 0.0, None
    for i in range(DRIFT_MAX):
        if h.state() != S["LOCKED"]:
            lost_at = h.n
            break
        shift += 2.0
        h.plant.faults["f_shift_ppm"] = shift
        await h.periods(1)
    vctrl_at_loss = h.log[-1][2]["vctrl"]
    ok2 = await h.until(lambda: h.state() in (S["LOCKED"], S["FAIL"]), TUNE_MAX, step=8)
    await h.periods(384)
    st = await h.status()
    ts2 = await h.tune_status()
    err = h.last_err_ppm()
    h.stop("drift")
    good = (ok and lost_at is not None and st["state"] == "LOCKED" and st["fails"] == ["LOST_LOCK"]
            and ts2["band"] != ts1["band"] and abs(err) <= 50)
    record("drift", h=h, ok=good, band_before=ts1["band"], band_after=ts2["band"], shift_ppm=shift,
           vctrl_at_loss=round(vctrl_at_loss, 3), fails=st["fails"], err_ppm=round(err, 1))
    dut._log.info("drift: band %d -> %d, lost at %+.0f ppm (vctrl %.3f), %s, error %.1f ppm", ts1["band"],
                  ts2["band"], shift, vctrl_at_loss, st, err)
    assert good, f"drift: lost {lost_at}, {st}, band {ts1['band']} -> {ts2['band']}, {err:.1f} ppm"


# ---- the table filled at -40 C, used at 85 C (design review, SR1) ---------------------------------------------

def rule_code(h, band, n_from, k_retrim=8):
    """(code, tolerance): the trim rule's code (rtl/trim.sv) from the oscillator as the plant ran it in this
    tune's TRIM windows (hold: vctrl tied, so f_osc is the static curve's): counted at vlo and vhi, d = f(vhi) -
    f(vlo); counted at vmid and one end (a lock point in an outer quarter), d = 2 |f(end) - f(vmid)|; code =
    K / d - 20. The tolerance: the share of 20 + code that two counts of the counted chord over 2^k_retrim
    periods make (the windows' count resolution) plus 1 %."""
    def f_at(preset):   # the TRIM windows only (count_en 1), not the release's settling at that preset
        return [o["f_osc"] for n, c, o, _ in h.log
                if n >= n_from and c["band"] == band and c["preset"] == preset and c["count_en"] == 1]
    f = {p: f_at(p) for p in (1, 2, 3)}
    med = {p: sorted(v[-64:])[32] for p, v in f.items() if len(v) >= 64}
    if 1 in med and 3 in med:
        df, chord = med[3] - med[1], med[3] - med[1]
    elif 2 in med and (1 in med or 3 in med):
        end = 3 if 3 in med else 1
        chord = abs(med[end] - med[2])
        df = 2 * chord
    else:
        return None
    d = chord / 2 * 2**k_retrim / F_REF
    return TRIM_K_GHZ / df - 20, 2 / d + 0.01


@cocotb.test()
async def cold_fill_hot_use(dut):
    """The table filled at ff_cold (-40 C); the plant swapped to ss_hot (85 C) before the tunes. Each tune
    counts its band again (the whole ladder or, for a lock point in an outer quarter, its half): LA, LK and LW
    lock, each with the code of the rule at 85 C (20 + code within the count's resolution), not the stale
    -40 C entry."""
    h = await power_up(dut, corner="ff_cold")
    cold = await h.table()
    hot, src = load_blocks("ss_hot")
    h.plant.faults["blocks"] = hot
    rows, bad = [], []
    for name in ("LA", "LK", "LW"):
        ok, n0 = await tune(h, channel(name).frac)
        await h.periods(256)
        st = await h.status()
        ts = await h.tune_status()
        want, tol = rule_code(h, ts["band"], n0) or (None, None)
        err = h.last_err_ppm()
        good = (st["state"] == "LOCKED" and not st["fails"] and want is not None
                and abs((20 + ts["icp"]) / (20 + want) - 1) <= tol and abs(err) <= 50)
        rows.append({"ch": name, "band": ts["band"], "cold_entry": cold[ts["band"]] & 127, "used": ts["icp"],
                     "rule_hot": None if want is None else round(want, 1),
                     "tol_pct": None if tol is None else round(100 * tol, 1), "err_ppm": round(err, 1),
                     "state": st["state"]})
        dut._log.info("%s", rows[-1])
        if not good:
            bad.append(name)
        await clear(h)
    h.stop("cold_fill_hot_use")
    record("cold_fill_hot_use", h=h, ok=not bad, blocks=[h.blocks_src, src], rows=rows, missed=bad)
    assert not bad, f"cold table used hot: {rows}"


# ---- refused register values --------------------------------------------------------------------------------

REFUSED = [  # (address, value, refusal code)
    (A_FRAC, FRAC_MAX + 1, 2), (A_FRAC, 0xFFFFFF, 2), (A_NINT, 11, 3), (A_NINT, 9, 3), (A_NINT, 6, 2),
    (A_NINT, 15, 2), (A_MODE, 2, 2), (A_SKEW, 5, 2), (A_BAND, 64, 2), (A_TRIM, 256, 2), (A_WSRCH, 3, 2),
    (A_WSRCH, 10, 2), (A_WTRIM, 5, 2), (A_WTRIM, 12, 2), (A_TRIMK, 255, 2), (A_SETTLE, 7, 2),
    (A_LOCKTO, 1, 2), (A_LOCKW, 0x34, 2), (A_LOCKW, 0x07, 2), (A_LOCKW, 0x3B, 2), (A_TBLIDX, 32, 2),
    (A_WRETRIM, 5, 2), (A_WRETRIM, 12, 2), (A_PSETTLE, 7, 2), (A_PSETTLE, 256, 2), (A_STATUS, 0, 4),
    (A_ID, 1, 4), (0x20, 0, 1), (A_CTRL, 3, 5), (A_CTRL, 0, 5), (A_CTRL, 16, 5),
]
SETTINGS = (A_FRAC, A_NINT, A_MODE, A_SKEW, A_BAND, A_TRIM, A_WSRCH, A_WTRIM, A_TRIMK, A_SETTLE, A_LOCKTO,
            A_LOCKW, A_WRETRIM, A_PSETTLE, A_TBLIDX)


@cocotb.test()
async def refused_writes(dut):
    """Locked on LK, each bad value is written: the register keeps its value, STATUS.reg_err shows the
    refusal's code, the loop stays LOCKED with no failure; every setting reads the same at the end. Then the
    integer-mode conflicts: with the mode integer and the ratio 12, fractional mode is refused (3)."""
    h = await power_up(dut, fast_fill=True)
    ok, _ = await tune(h, channel("LK").frac)
    before = {a: await h.read(a) for a in SETTINGS}
    bad = []
    for a, v, code in REFUSED:
        await h.write(a, v)
        got = await h.read(a) if a in SETTINGS else None
        st = await h.status()
        if (a in SETTINGS and got != before[a]) or st["reg_err"] != code or st["state"] != "LOCKED" \
                or st["fails"] or h.ctl()["lock"] != 1:
            bad.append((a, v, code, got, st["reg_err"], st["state"]))
        await clear(h)
    after = {a: await h.read(a) for a in SETTINGS}
    if after != before:
        bad.append(("settings changed", before, after))
    # integer mode and its ratio
    await h.write(A_MODE, 0)
    await h.write(A_NINT, 12)
    await h.write(A_MODE, 1)
    st = await h.status()
    m = await h.read(A_MODE)
    if st["reg_err"] != 3 or m != 0:
        bad.append(("mode 1 with ratio 12", st["reg_err"], m))
    await clear(h)
    await h.write(A_NINT, 10)
    await h.write(A_MODE, 1)
    st = await h.status()
    if st["reg_err"] != 0 or await h.read(A_MODE) != 1:
        bad.append(("mode 1 with ratio 10 refused", st["reg_err"]))
    ident = await h.read(A_ID)
    h.stop("refused_writes")
    good = ok and not bad and ident == 0x105A02
    record("refused_writes", h=h, ok=good, refused=len(REFUSED) + 1, missed=[str(b) for b in bad])
    assert good, f"refused writes: {bad}, id {ident:#x}"


# ---- overrides and manual skew --------------------------------------------------------------------------------

@cocotb.test()
async def overrides(dut):
    """Integer mode at 10 with the skew held at (1,1) (the in-band row's integer setting): LOCKED, skew (1,1),
    the word 10 throughout, the LO within 50 ppm. The same band and a pump code of 40 as overrides: LOCKED with
    them. A band override three bands away from the channel: NO_BAND (an override is not moved)."""
    h = await power_up(dut, fast_fill=True)
    await h.write(A_MODE, 0)
    await h.write(A_SKEW, 3)
    ok1, _ = await tune(h)
    await h.periods(256)
    st1, ts1 = await h.status(), await h.tune_status()
    words = {c["word"] for _, c, _, _ in h.log[-256:]}
    err1 = h.last_err_ppm()
    await clear(h)
    await h.write(A_BAND, 0x20 | ts1["band"])
    await h.write(A_TRIM, 0x80 | 40)
    ok2, _ = await tune(h)
    st2, ts2 = await h.status(), await h.tune_status()
    await clear(h)
    await h.write(A_BAND, 0x20 | min(ts1["band"] + 3, 31))
    ok3, _ = await tune(h)
    st3 = await h.status()
    h.stop("overrides")
    good = (st1["state"] == "LOCKED" and (ts1["sel_r"], ts1["sel_d"]) == (1, 1) and words == {10}
            and abs(err1) <= 50 and st2["state"] == "LOCKED" and ts2["band"] == ts1["band"] and ts2["icp"] == 40
            and st3["state"] == "FAIL" and st3["fails"] == ["NO_BAND"])
    record("overrides", h=h, ok=good, integer=[st1["state"], ts1["band"], f"{ts1['sel_r']}{ts1['sel_d']}",
                                       sorted(words), round(err1, 1)],
           band_trim=[st2["state"], ts2["band"], ts2["icp"]], far_band=[st3["state"], st3["fails"]])
    assert good, f"overrides: {st1} {ts1} words {words} {err1:.1f} ppm; {st2} {ts2}; {st3}"


# ---- integer mode after a fractional tune ---------------------------------------------------------------------

@cocotb.test()
async def integer_after_fractional(dut):
    """Locked fractional on LM, then MODE 0 and NINT 10 written with FRAC left at LM's value, and TUNE: LOCKED,
    the word 10 throughout, the LO within 50 ppm of 1440 MHz (10 x 144 MHz; the register map's integer mode,
    word = NINT, FRAC unused)."""
    h = await power_up(dut, fast_fill=True)
    lm = channel("LM")
    await tune(h, lm.frac)
    st0, ts0 = await h.status(), await h.tune_status()
    await clear(h)
    await h.write(A_MODE, 0)
    await h.write(A_NINT, 10)
    ok1, _ = await tune(h)
    await h.periods(256)
    st1, ts1 = await h.status(), await h.tune_status()
    frac_reg = await h.read(A_FRAC)
    words = {c["word"] for _, c, _, _ in h.log[-256:]}
    err = h.last_err_ppm()
    # the plant's f_osc / 2 at the periods' ends, a coarse look for a loop that did not lock (the pump's pulses
    # leave it a few hundred ppm below the mean when locked; lo_harness.py)
    f_lo = float(np.mean([o["f_osc"] for _, _, o, _ in h.log[-256:]])) / 2
    lo_ppm = (f_lo / (10 * F_REF) - 1) * 1e6
    h.stop("integer_after_fractional")
    good = (st0["state"] == "LOCKED" and ok1 and st1["state"] == "LOCKED" and not st1["fails"]
            and h.ctl()["lock"] == 1 and frac_reg == lm.frac and words == {10} and abs(err) <= 50)
    record("integer_after_fractional", h=h, ok=good, fractional=[st0["state"], ts0["band"]],
           integer=[st1["state"], st1["fails"], ts1["band"], sorted(words)], frac=frac_reg, err_ppm=round(err, 1),
           f_lo_end_ppm=round(lo_ppm, 0))
    assert good, f"integer after fractional: {st0} {ts0}; {st1} {ts1} words {words} {err:.1f} ppm, f_lo {lo_ppm:.0f} ppm"
