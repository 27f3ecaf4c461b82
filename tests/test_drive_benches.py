# =============================================================================
# test_drive_benches.py  Band bank and varactor benches on ideal loads
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gumtank import blocks

ROOT  = Path(__file__).resolve().parent.parent
LOADS = ROOT / "tests" / "cases" / "drive_ideal_loads.sp"
OMEGA = 2 * np.pi * 900e6
VDD   = 1.2


def run_bench(tmp_path, capsys, bench):
    """The bench deck itself, on the ideal loads, then its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench deck"
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd={VDD}\n.include {LOADS}\n{body}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, timeout=300, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code = blocks.main([bench, str(tmp_path), "--vdd", str(VDD)])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_varactor_bench_reads_ideal_load(tmp_path, capsys):
    figures = run_bench(tmp_path, capsys, "varactor")
    for name, vtune in (("0v2", 0.2), ("0v6", 0.6), ("1v0", 1.0)):
        cap = 300 + 200 * vtune
        assert figures[f"cap_ff_vtune_{name}"] == pytest.approx(cap, rel=5e-3)
        assert figures[f"q_vtune_{name}"] == pytest.approx(OMEGA * 20e3 * cap * 1e-15, rel=5e-3)
        for swing in (300, 600):
            assert figures[f"cap_{swing}mv_ff_vtune_{name}"] == pytest.approx(cap, rel=5e-3)
    for swing in (300, 600):
        assert figures[f"cap_{swing}mv_range_ff"] == pytest.approx(160, rel=5e-3)
        assert figures[f"cap_{swing}mv_step_min_ff"] == pytest.approx(20, rel=5e-3)
        assert figures[f"q_{swing}mv_min"] == pytest.approx(OMEGA * 20e3 * 340e-15, rel=5e-3)
    assert figures["cap_step_min_ff"] == pytest.approx(10, rel=5e-3)
    assert figures["cap_read_drift_pct"] < 0.01


def test_band_bank_bench_reads_ideal_load(tmp_path, capsys):
    figures = run_bench(tmp_path, capsys, "band_bank")
    for code in range(16):
        cap = 150 + 50 * code
        assert figures[f"cap_ff_code{code}"] == pytest.approx(cap, rel=5e-3)
        assert figures[f"q_code{code}"] == pytest.approx(OMEGA * 40e3 * cap * 1e-15, rel=5e-3)
    assert figures["lsb_ff"] == pytest.approx(50, rel=5e-3)
    assert figures["step_error_lsb"] < 5e-3
    assert figures["rp_kohm_code0"] == pytest.approx(40, rel=5e-3)
    for code in blocks.BAND_CODES:
        cap = 150 + 50 * code
        assert figures[f"cap_large_ff_code{code}"] == pytest.approx(cap, rel=5e-3)
        assert figures[f"q_large_code{code}"] == pytest.approx(OMEGA * 40e3 * cap * 1e-15, rel=5e-3)
        assert abs(figures[f"cap_large_shift_pct_code{code}"]) < 0.5
