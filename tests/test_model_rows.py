"""The model's rows (model/rows.py) on the STAND-IN Blocks of round numbers (model/standin.py: nothing
measured): every figure there and finite, and a failure exits non-zero.

    python3 -m pytest tests/test_model_rows.py
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import rows                      # noqa: E402
from model.channels import channel          # noqa: E402
from model.standin import standin_blocks    # noqa: E402

ROW_NAMES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "inband_delta_db", "fold_cut_db")


def test_rows_figures():
    out, tab, per = rows.rows(standin_blocks(), [channel("LA"), channel("LW")], n_settle=8000, n_run=2 ** 16)
    for k in ROW_NAMES + ("inband_int00_dbc", "inband_frac_skewoff_dbc", "jitter_td_ps", "vcp_min_v"):
        assert np.isfinite(out[k]), k
    assert out["jitter_td_ps"] == pytest.approx(out["jitter_ps"], rel=0.1)
    edges = [min(on["vcp_min"] - 0.30, 0.91 - on["vcp_max"]) for _, on, _ in per]
    assert out["vcp_margin_v"] == pytest.approx(min(edges)) and 0 < out["vcp_margin_v"] < 0.305
    assert len(tab) == 32 and len(per) == 2


def test_cli_fails_on_missing_file(tmp_path):
    p = subprocess.run([sys.executable, "-m", "model.rows", str(tmp_path / "none.json")], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "FAILED" in p.stderr


def test_cli_fails_when_no_band_holds_a_channel(tmp_path):
    b = standin_blocks()
    b.osc.points = [[bd, v, f * 1.2] for bd, v, f in b.osc.points]     # every band 20 % high
    path = tmp_path / "high.json"
    b.save(path)
    p = subprocess.run([sys.executable, "-m", "model.rows", str(path), "--channels", "LA"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0 and "no band holds" in p.stderr
