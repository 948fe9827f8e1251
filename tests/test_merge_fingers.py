"""layout/merge_fingers.py: fingers that share all four nets become one instance, and the kit simulates it as
it simulates the fingers one by one (tests/cases/fingers.spice)."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from layout.merge_fingers import merge, number

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def merged_lines():
    out, n_in = merge(CASE.read_text().splitlines())
    assert n_in == 6
    return [x for x in out if x.startswith("X")]


def params(line):
    return dict(w.split("=") for w in line.split()[6:])


def test_merge_counts_and_areas():
    xs = merged_lines()
    assert len(xs) == 4                            # PMOS m=3, NMOS a-b m=2, NMOS b-vss, the resistor
    p = params(next(x for x in xs if "sg13_lv_pmos" in x))
    assert p["m"] == "3"
    # drain on vdd as X0 draws it: X1's source area is its drain's
    assert number(p["ad"]) == pytest.approx((0.9 + 0.76 + 0.76) / 3 * 1e-12)
    assert number(p["as"]) == pytest.approx((1.52 + 0.76 + 1.52) / 3 * 1e-12)
    assert number(p["pd"]) == pytest.approx((5.2 + 4.38 + 4.38) / 3 * 1e-6)
    n = params(next(x for x in xs if " a g b vss sg13_lv_nmos" in x))
    assert n["m"] == "2" and number(n["ad"]) == pytest.approx(0.68e-12) and number(n["as"]) == pytest.approx(0.38e-12)
    assert any(x.startswith("X6 ") and "rppd" in x for x in xs)
    out, _ = merge(CASE.read_text().splitlines())
    assert sum(1 for x in out if x.startswith("Cw")) == 2


def deck(netlist, folder):
    """DC currents over a grid of a and g, and the small-signal admittance at a (the devices' charges and
    junctions) at 1 GHz: both are exact for a merged instance, unlike a transient's own time steps."""
    return f"""* merge_fingers test
.lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include {netlist}
vdd vdd 0 1.2
va a 0 0.6 ac 1
vb b 0 0.5
vg g 0 0.6
x1 a b g vdd 0 fingers
.control
set num_threads=1
dc va 0 1.2 0.05 vg 0 1.2 0.1
let ia = i(va)
let ib = i(vb)
wrdata {folder}/dc.txt ia ib
ac lin 3 1e8 1e9
let ya = mag(i(va))
wrdata {folder}/ac.txt ya
.endc
.end
"""


def rows(path):
    return [list(map(float, x.split())) for x in path.read_text().splitlines() if x.strip()]


def test_merged_simulates_as_the_fingers(tmp_path):
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the kit's devices")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    out, _ = merge(CASE.read_text().splitlines())
    (tmp_path / "merged.spice").write_text("\n".join(out) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    res = {}
    for name, net in (("flat", CASE), ("merged", tmp_path / "merged.spice")):
        d = tmp_path / name
        d.mkdir()
        (d / ".spiceinit").write_text(spiceinit.read_text())
        (d / "t.sp").write_text(deck(net, d))
        r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, env=env, capture_output=True, text=True, timeout=300)
        ok = r.returncode == 0 and (d / "dc.txt").exists() and (d / "ac.txt").exists()
        assert ok, r.stdout[-2000:] + r.stderr[-2000:]
        res[name] = rows(d / "dc.txt"), rows(d / "ac.txt")
    (dc_f, ac_f), (dc_m, ac_m) = res["flat"], res["merged"]
    assert len(dc_f) == len(dc_m) == 25 * 13 and len(ac_f) == len(ac_m) == 3
    peak = max(abs(r[1]) + abs(r[3]) for r in dc_f)
    assert peak > 1e-4                              # the devices conduct
    for f, m in zip(dc_f, dc_m):
        assert m[1] == pytest.approx(f[1], rel=1e-6, abs=1e-12 * peak)
        assert m[3] == pytest.approx(f[3], rel=1e-6, abs=1e-12 * peak)
    for f, m in zip(ac_f, ac_m):
        assert m[1] == pytest.approx(f[1], rel=1e-6)
