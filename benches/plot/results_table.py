#!/usr/bin/env python3
"""Write the README's table of results from a signoff run: every row of the locked limits, its limit, its
figure at each corner and whether it is met or pending.

    python3 benches/plot/results_table.py RUN_FOLDER "name of the run" [README.md] [--before COMMIT "name"]

RUN_FOLDER is a run's output (build/signoff/lo_synth, holding spec/values.csv, report.json and the loop bench's
spec/loop/tt/command.log, whose channel and band the power row names). A row that signoff/pending holds as unmet
at a crossing (crossings:spec:ROW, whose reason opens "FIGURE UNIT at CORNER (band N) against ...") is not met,
whatever CI's three corners read; its status names the crossing from benches/crossings.toml and that figure.
The table goes between the README's markers <!-- results --> and <!-- /results -->. With --before, each figure is
followed by the one that the README of COMMIT gave for the same row and corner, in parentheses (the earlier run,
named as given).
"""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_hot", "ff_cold")


def earlier(commit):
    """The results table of the README at `commit`: {row: [tt, ss_hot, ff_cold]} as printed."""
    text = subprocess.run(["git", "show", f"{commit}:README.md"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout
    block = re.search(r"(?s)<!-- results.*?<!-- /results -->", text)
    if not block:
        sys.exit(f"results_table: the README of {commit} has no results table")
    rows = {}
    for line in block.group(0).splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0] not in ("row", "---"):
            rows[cells[0]] = cells[2:5]
    return rows


def loop_channel(run):
    """Channel and band of the loop bench's run at tt, the run that gives the power row."""
    log = run / "spec/loop/tt/command.log"
    if not log.is_file():
        sys.exit(f"results_table: {log} is missing; the power row names the loop run's channel and band")
    text = log.read_text()
    channel = re.search(r"^loop: corner tt, channel (\w+)$", text, re.M)
    band = re.search(r"^band = (\d+)$", text, re.M)
    if not (channel and band):
        sys.exit(f"results_table: no channel or band line in {log}")
    return channel.group(1), int(band.group(1))


def crossing_misses(pending, rows):
    """{row: "not met at ss, -40 C, 1.14 V: 2.08 ps in band 12 (signoff/pending)"} for the table's rows among the
    crossings' lines of `pending`."""
    corners = {c["name"]: c for c in tomllib.loads((ROOT / "benches/crossings.toml").read_text())["corner"]}
    misses = {}
    for line in pending:
        if not line.startswith("crossings:spec:") or line.split()[0].split(":")[-1] not in rows:
            continue
        key, reason = line.split(None, 1)
        got = re.match(r"([-\d.]+) (\S+) at (\w+) \(band (\d+)\) against ", reason)
        if not got or got.group(3) not in corners:
            sys.exit(f"results_table: unparsed pending row {key}: {reason[:80]}")
        figure, unit, where, band = got.groups()
        c = corners[where]
        misses[key.split(":")[-1]] = (f"not met at {c['process']}, {c['temp']} C, {c['vdd']} V: "
                                      f"{figure} {unit} in band {band} (signoff/pending)")
    return misses


def table(run, name, before=None, before_name=""):
    limits = tomllib.loads((ROOT / "signoff/lo_synth.limits.toml").read_text())
    values = {}
    with open(run / "spec/values.csv") as f:
        for row in csv.DictReader(f):
            corner = re.split(r"[ /]", row["where"])[0]          # "tt", or "tt sample 3"
            values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    listed = (ROOT / "signoff/pending").read_text().splitlines()
    pending = {line.split()[0].split(":")[-1] for line in listed if line.startswith("lo_synth:spec:")}
    crossings = crossing_misses(listed, {spec["name"] for spec in limits["spec"]})
    head = f"Figures from {name}"
    if before:
        head += f"; in parentheses, {before_name}"
    lines = [head + ". A row with no figure has no bench yet (see `signoff/pending`).", "",
             "| row | limit | tt | ss_hot | ff_cold | status |", "|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        row = spec["name"]
        limit = " and ".join(f"{'at most' if k == 'max' else 'at least'} {spec[k]:g}" for k in ("min", "max") if k in spec)
        limit += f" {spec.get('unit', '')}" + (" (stretch)" if spec.get("stretch") else "")
        cells = []
        for k, corner in enumerate(CORNERS):
            got = values.get(row, {}).get(corner)
            if spec.get("corners") and corner not in spec["corners"]:
                cells.append("-")
            elif spec.get("samples") and corner != CORNERS[0] and not got:     # mismatch samples run at typical
                cells.append("-")
            elif not got:
                cells.append("none")
            else:
                worst = max(got) if "max" in spec else min(got)
                cells.append(f"{worst:.4g}" + (f" ({len(got)} samples)" if len(got) > 1 else ""))
            if row == "power" and corner == "tt" and got:
                cells[-1] += ", channel {} (band {})".format(*loop_channel(run))
            old = (before or {}).get(row, ["-"] * 3)[k]
            if before and old not in ("-", "none") and cells[-1] != "-":
                cells[-1] += f" ({old})"
        got = [v for vals in values.get(row, {}).values() for v in vals]
        inside = all(("min" not in spec or v >= spec["min"]) and ("max" not in spec or v <= spec["max"]) for v in got)
        status = ("pending" if row in pending else "no figure in this run" if not got
                  else ("stretch, " if spec.get("stretch") else "") + ("met" if inside else "not met"))
        if row in crossings:
            met = status == "met" or status.endswith(", met")
            status = status[:-3] + crossings[row] if met else f"{status}; {crossings[row]}"
        lines.append(f"| {row} | {limit} | " + " | ".join(cells) + f" | {status} |")
    lines += ["", "The power is one loop run's, on the channel and in the band named. Bands 16 to 31 switch on the",
              "oscillator's tail segment, 100 x I_unit (2 mA) more than bands 0 to 15."]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    before, before_name = None, ""
    if "--before" in argv:
        k = argv.index("--before")
        before, before_name = earlier(argv[k + 1]), argv[k + 2]
        argv = argv[:k] + argv[k + 3:]
    run, name = Path(argv[0]), argv[1]
    readme = Path(argv[2]) if len(argv) > 2 else ROOT / "README.md"
    text = readme.read_text()
    new = f"<!-- results: generated by benches/plot/results_table.py; do not edit by hand -->\n{table(run, name, before, before_name)}\n<!-- /results -->"
    if "<!-- results" not in text:
        sys.exit("results_table: the README has no <!-- results --> marker")
    readme.write_text(re.sub(r"(?s)<!-- results.*?<!-- /results -->", lambda _: new, text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
