"""lo_ctrl: synthesis with no latch (Yosys, read_slang) and every output known after reset (Icarus), the first two
stages of the logic bench (benches/logic.py).

    python3 -m pytest tests/test_logic.py

The cocotb cases around the plant are not repeated here: the logic bench runs every one of them in the sign-off
(`make test` runs this file, then `signoff run`, whose `logic` bench lists each case and counts its misses).
A missing tool fails these tests (no skip).
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_synth_no_latch(tmp_path):
    ok, note = bench.synth(tmp_path)
    assert ok, note


def test_synth_check_catches_a_latch(tmp_path):
    """rtl/synth.ys's checks (its select and check lines), on a module with an incomplete always_comb and on
    one with always_latch, stop Yosys with an error. read_slang makes the first a combinational loop (a mux
    fed back), which `check -assert` stops; the second a latch, which the select stops."""
    import subprocess
    script = (ROOT / "rtl" / "synth.ys").read_text()
    checks = "; ".join(ln for ln in script.splitlines() if ln.startswith(("select -assert-none", "check")))
    for kind in ("always_comb", "always_latch"):
        (tmp_path / "latchy.sv").write_text(
            "module latchy(input logic en, input logic d, output logic q);\n"
            f"    {kind} if (en) q = d;\n"
            "endmodule\n")
        r = subprocess.run(["yosys", "-q", "-p", f"read_slang --top latchy {tmp_path / 'latchy.sv'}; "
                            f"synth -top latchy -flatten; {checks}"], capture_output=True, text=True)
        assert r.returncode != 0 and "ERROR" in (r.stdout + r.stderr), f"{kind}: {r.stdout[-500:]}"


def test_reset_known(tmp_path):
    ok, note = bench.reset_test(tmp_path)
    assert ok, note
