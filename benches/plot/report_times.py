#!/usr/bin/env python3
"""Print how long each check of a signoff run took, and the loop bench's own CPU time, from report.json."""
import json
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lo_synth/report.json"
try:
    report = json.load(open(path))
except (OSError, ValueError) as err:
    sys.exit(f"report_times: cannot read {path}: {err}")
for name, result in report["checks"].items():
    print(f"{name:<10} {result['status']:<5} {result.get('seconds', 0):8.0f} s")
for name, value in sorted(report.get("figures", {}).items()):
    if name.startswith("loop.") and name.split(".")[1] in ("cpu_s", "transistors"):
        print(f"{name} = {value}")
