#!/usr/bin/env python3
"""logic: sign-off bench of lo_ctrl (row logic_failures; command bench, no_corners: the RTL's tests run at
one corner, the model's plant at the typical corner's blocks, and the cold and hot blocks where a case needs
them).

Three stages, one after another, one core:

1. synth_no_latch: Yosys reads rtl/ with read_slang and synthesises lo_ctrl (rtl/synth.ys): no latch, no
   combinational loop, every net driven once; the design must keep its flops (at least 500).
2. reset_known: Icarus runs tests/cocotb/lo_ctrl_reset_tb.sv: every output of lo_ctrl known (no x or z) in
   reset and for 400 reference periods after it, and sdo through a STATUS read.
3. cocotb (Icarus): tests/cocotb/test_lo_ctrl.py closes lo_ctrl around the model's plant (model/plant.py),
   one case a test: channels_lock (every channel locks, each tune's pump code that of the trim rule, DR3),
   no_band, trim_range, no_osc, ref_stopped, lock_timeout, drift, cold_fill_hot_use, refused_writes,
   overrides, integer_after_fractional.

It prints one line a case ("case NAME: pass|MISS ...", what the case saw) and `failures = N`, the cases that
failed. A case that fails stays in and is listed as a miss; the bench still exits 0 once every case ran. It
exits non-zero when a stage could not run (a tool missing, a build error, a case without a result).

    python3 benches/logic.py [--out DIR]                 # as signoff runs it (DIR: $SIGNOFF_DIR, or build/logic)
    python3 benches/logic.py --lock-rows BLOCKS.json     # channels_lock and release_phases on those blocks:
                                                         # prints lock_time_us, channels_locked and
                                                         # release_misses (the model bench)
    python3 benches/logic.py --case NAME                 # one cocotb case alone: exits 1 when it misses
                                                         # (the faults' own test)

Blocks: tests/cases/blocks_{tt,ff_cold,ss_hot}.json when they exist, else the STAND-IN of
tests/cocotb/lo_harness.py (each case's line says which).
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["lo_ctrl_pkg", "locount", "lowin", "bandsearch", "trim", "lockdet", "refmon", "regs", "seq", "mash111",
       "lo_ctrl"]
CASES = ["channels_lock", "no_band", "trim_range", "no_osc", "ref_stopped", "lock_timeout", "drift",
         "cold_fill_hot_use", "refused_writes", "overrides", "integer_after_fractional"]
LOCK_CASES = ["channels_lock", "release_phases"]     # the model bench's, on its own blocks
MIN_FLOPS = 500


def rtl_sources():
    return [ROOT / "rtl" / f"{m}.sv" for m in RTL]


def synth(out):
    """(ok, note): rtl/synth.ys from the repository's root, its log in out."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys not found")
    log = out / "synth.log"
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-s", "rtl/synth.ys"], cwd=ROOT, capture_output=True,
                       text=True)
    text = log.read_text() if log.exists() else ""
    if "read_slang" not in text and r.returncode != 0 and "ERROR" not in (r.stdout + r.stderr + text):
        raise RuntimeError(f"yosys did not run: {r.stderr[-500:]}")
    text = text[text.rfind("=== lo_ctrl ==="):]              # the last statistics (the script's own stat)
    flops = sum(int(n) for n, _ in re.findall(r"^\s+(\d+)\s+(\$_DFF\w*|\$_SDFF\w*|\$_DFFE\w*)\s*$", text, re.M))
    latches = sum(int(n) for n, _ in re.findall(r"^\s+(\d+)\s+(\$_DLATCH\w*|\$_SR_\w*)\s*$", text, re.M))
    if r.returncode != 0:
        err = [ln for ln in (r.stdout + r.stderr + text).splitlines() if "ERROR" in ln or "error" in ln]
        return False, f"yosys failed: {err[-1] if err else r.returncode}"
    ok = flops >= MIN_FLOPS and latches == 0
    return ok, f"{flops} flops, {latches} latches"


def reset_test(out):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp not found")
    vvp = out / "reset.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, rtl_sources()),
                        str(ROOT / "tests" / "cocotb" / "lo_ctrl_reset_tb.sv")], capture_output=True, text=True)
    if c.returncode != 0:
        raise RuntimeError(f"iverilog failed: {c.stderr[-1000:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], cwd=out, capture_output=True, text=True)
    (out / "reset.log").write_text(r.stdout + r.stderr)
    m = re.search(r"reset test: PASS, (\d+) checks", r.stdout)
    if r.returncode == 0 and m:
        return True, f"{m[1]} checks, every output known"
    bad = [ln for ln in (r.stdout + r.stderr).splitlines() if "unknown" in ln or "FATAL" in ln]
    return False, bad[0] if bad else f"vvp exit {r.returncode}"


def cocotb_run(out, testcase=None, extra_env=None):
    """Build lo_ctrl_tb and run the cocotb cases; {case: result dict} from the cases' JSON lines, each with
    "pass" and what the case recorded; a case whose test failed before recording gets its runner status."""
    from cocotb_tools.runner import get_runner

    # the runner hands sys.path to the simulator: the project's root and the harness first, and this script's own
    # folder out of it, where benches/model.py would stand in for the model package
    here = os.path.realpath(Path(__file__).parent)
    first = [str(ROOT), str(ROOT / "tests" / "cocotb")]
    sys.path[:] = first + [p for p in sys.path if p not in first and os.path.realpath(p or ".") != here]
    build = out / "cocotb"
    build.mkdir(parents=True, exist_ok=True)
    results = build / "results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources() + [ROOT / "tests" / "cocotb" / "lo_ctrl_tb.sv"],
                 hdl_toplevel="lo_ctrl_tb", build_dir=build, timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tests" / "cocotb")]),
           "LOGIC_RESULTS": str(results), **(extra_env or {})}
    xml = build / "results.xml"
    xml.unlink(missing_ok=True)
    try:
        runner.test(test_module="test_lo_ctrl", hdl_toplevel="lo_ctrl_tb", build_dir=build, test_dir=build,
                    seed=1, testcase=testcase, extra_env=env, log_file=build / "sim.log", results_xml=str(xml))
    except SystemExit:
        pass        # the runner exits on a failed case (under pytest) or a simulator's error: judged below
    if not xml.exists():
        log = build / "sim.log"
        tail = log.read_text(errors="replace").splitlines()[-12:] if log.exists() else ["(no sim.log)"]
        raise RuntimeError(f"cocotb left no results (see {log}):\n" + "\n".join(tail))
    status = junit_status(xml)
    got = {}
    if results.exists():
        for line in results.read_text().splitlines():
            d = json.loads(line)
            got[d["case"]] = d
    for name, ok in status.items():
        if name not in got:
            got[name] = {"case": name, "pass": False, "note": "failed before recording (see cocotb/sim.log)"}
        elif not ok:
            got[name]["pass"] = False
    return got, status


def junit_status(xml):
    """{test name: passed} from cocotb's results.xml."""
    import xml.etree.ElementTree as ET
    out = {}
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = tc.get("name")
        out[name] = not any(ch.tag in ("failure", "error") for ch in tc)
    return out


def describe(d):
    """A short text of what a case saw."""
    text = _describe(d)
    if d.get("rule_violations"):
        text += f", output rules broken {d['rule_violations']} times, first {d.get('first_violation')}"
    return text


def _describe(d):
    c = d["case"]
    if "note" in d:
        return d["note"]
    if c == "channels_lock":
        s = f"{d['channels_locked']} of {len(d['rows'])} channels locked, worst lock {d['lock_time_us_max']} us"
        s += f", lock point within a quarter of its band's range of an edge (DR12): {len(d.get('near_edge', []))}"
        s += f", pump code off the trim rule: {d['off_rule'] or 'none'}" if "off_rule" in d else ""
        return s + (f", missed {d['missed']}" if d["missed"] else "") + f" [{d['blocks']}]"
    if c == "release_phases":
        ph = sorted(r["phase"] for r in d["rows"] if r["phase"] is not None)
        gap = max(b - a for a, b in zip(ph, ph[1:] + [ph[0] + 1])) if ph else None
        s = (f"{d['channel']} released {d['releases']} times, largest gap between release phases {gap:.3f} of a "
             f"period, worst lock {d['lock_time_us_max']} us")
        return s + (f", missed {d['missed']}" if d["missed"] else "") + f" [{d['blocks']}]"
    if c == "ref_stopped":
        return ("states (then, periods to hold) " + ", ".join(f"{k}->{v['after']} {v['to_hold']}"
                                                            for k, v in d["seen"].items())
                + (f", missed {d['missed']}" if d["missed"] else ""))
    if c == "cold_fill_hot_use":
        return "; ".join(f"{r['ch']} band {r['band']} cold {r['cold_entry']} used {r['used']} rule {r['rule_hot']}"
                         for r in d["rows"]) + f" [{', '.join(d['blocks'])}]"
    skip = {"case", "pass", "rule_violations"}
    return ", ".join(f"{k} {v}" for k, v in d.items() if k not in skip)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    ap.add_argument("--lock-rows", metavar="BLOCKS_JSON", help="channels_lock and release_phases on these blocks")
    ap.add_argument("--case", choices=CASES + LOCK_CASES[1:], help="one cocotb case alone; exit 1 when it misses")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    if a.case:
        got, status = cocotb_run(out, testcase=a.case)
        d = got.get(a.case)
        if d is None:
            print(f"error: {a.case} gave no result", file=sys.stderr)
            return 1
        print(f"case {a.case}: {'pass' if d['pass'] else 'MISS'}, {describe(d)}")
        return 0 if d["pass"] else 1

    if a.lock_rows:
        got, status = cocotb_run(out, testcase=LOCK_CASES,
                                 extra_env={"LOGIC_BLOCKS": str(Path(a.lock_rows).resolve())})
        for c in LOCK_CASES:
            if "rows" not in got.get(c, {}):
                print(f"error: {c} gave no result", file=sys.stderr)
                return 1
            print(f"case {c}: {'pass' if got[c]['pass'] else 'MISS'}, {describe(got[c])}")
        d = got["channels_lock"]
        # the worst channel's lock time only when every channel locked: a channel that never locked has none,
        # and the row then has no figure (it fails)
        if d["channels_locked"] == len(d["rows"]):
            print(f"lock_time_us = {d['lock_time_us_max']}")
        else:
            print(f"lock_time_us: none, channels {d['missed']} did not lock")
        print(f"channels_locked = {d['channels_locked']}")
        print(f"release_misses = {len(got['release_phases']['missed'])}")
        return 0

    lines, fails = [], 0
    ok, note = synth(out)
    lines.append(("synth_no_latch", ok, note))
    ok, note = reset_test(out)
    lines.append(("reset_known", ok, note))
    got, status = cocotb_run(out, testcase=CASES)
    missing = [c for c in CASES if c not in got]
    for c in CASES:
        if c in got:
            lines.append((c, got[c]["pass"], describe(got[c])))
    for name, ok, note in lines:
        fails += not ok
        print(f"case {name}: {'pass' if ok else 'MISS'}, {note}")
    if missing:
        print(f"error: cases without a result: {missing}", file=sys.stderr)
        return 1
    print(f"failures = {fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
