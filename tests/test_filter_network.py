"""The loop filter as drawn (cells/lpf.sp with the pump's replica, cells/cp.sp) against the values the loop was
sized with (cells/lpf.sp's comments; benches/design/loop_ac.py): one .ac run at tt through the model bench's
own filter deck and fit (benches/model.py measure_filter), about ten seconds.

The trim (DR3) sets the pump current from the oscillator's counts on bias_beta's ladder, so the bandwidth goes as
Icp x R1 x Kvco with R1 drawn in the ladder's rppd: it takes back the corner's sheet resistance, not a resistor
drawn off its design. A value off by more than the tolerance below moves the model's bandwidth and margin rows in
every band at every corner.

    python3 -m pytest -q tests/test_filter_network.py
"""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop, model as mb  # noqa: E402

# The loop's design at tt (cells/lpf.sp): R1 13.5 kOhm, C1 80 pF, C2 2.1 pF, R3 3.0 kOhm. C2 is read with the
# pump's output on vcp (the hold gates' and the switches' junctions, the holder's input gates), about 0.23 pF, so
# it is held against 2.33 pF. The fit at tt reads 13.48 kOhm, 80.2 pF, 2.33 pF and 2.95 kOhm. C3 (0.4 pF drawn)
# reads 0.45 pF with R3's and the plates' parasitics; it sets the third pole with the varactors (23 MHz), is not
# held here. The replica's RF and CF (cells/cp.sp: 100 kOhm, 10 pF) follow R1 and C1 in the fit at their drawn
# ratios.
DESIGN = {"r1": 13.5e3, "c1": 80e-12, "c2": 2.33e-12, "r3": 3.0e3}
TOL = 0.10                  # 10 %: a quarter of the bandwidth's spread left to the trim (0.75 to 1.25 MHz)
C_VAR = 1.9e-12             # the varactors' capacitance under oscillation at vmid (benches/lib/chain_fit.py's ramp)


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed for the filter's .ac run")
    run_dir = tmp_path_factory.mktemp("filter")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run_dir / ".spiceinit").write_text(spiceinit.read_text())
    _, vdd, header, netlist, _ = loop.corner_inputs(run_dir)     # by hand: the kit's tt header, cells/
    return mb.measure_filter(run_dir, str(Path(header).resolve()), str(Path(netlist).resolve()), vdd, C_VAR)


def test_filter_network_holds_the_loop_design(network):
    off = {k: network[k] / v - 1 for k, v in DESIGN.items()}
    bad = {k: x for k, x in off.items() if abs(x) > TOL}
    assert not bad, "filter network off its design: " + ", ".join(
        f"{k.upper()} {network[k] * (1e-3 if k[0] == 'r' else 1e12):.3g} {'kOhm' if k[0] == 'r' else 'pF'} "
        f"against {DESIGN[k] * (1e-3 if k[0] == 'r' else 1e12):.3g} ({x * 100:+.0f} %)" for k, x in bad.items())
