# =============================================================================
# test_cm_loop.py  Loop-gain extraction of the common-mode loop bench
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cm_loop.sp"
KNOWN = ROOT / "tests" / "cases" / "cm_loop_known.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_known(tmp_path, **params):
    """The bench's own control section on the ideal loops of the known deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench's control section"
    bench = BENCH.read_text()
    control = bench[bench.index(".control"):]
    lines = [f".param {name}={value}" for name, value in params.items()]
    deck = tmp_path / "known.sp"
    deck.write_text(KNOWN.read_text() + "\n".join(lines) + "\n" + control)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, timeout=120,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def expected(gain, pole):
    """Gain in dB, unity-gain frequency in MHz and phase margin of an ideal loop."""
    loaded = gain * 100e3 / 110e3
    freq = np.logspace(3, 10, 200001)
    magnitude = loaded / np.abs((1 + 1j * freq / 10e3) * (1 + 1j * freq / pole))
    unity = freq[np.argmax(magnitude < 1)]
    margin = 180 - np.degrees(np.arctan(unity / 10e3) + np.arctan(unity / pole))
    gain_db = 20 * np.log10(loaded / abs((1 + 1j * 1e3 / 10e3) * (1 + 1j * 1e3 / pole)))
    return gain_db, unity / 1e6, margin


# -----------------------------------------------------------------------------
# Known answers, worst loop picked in both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("pole_i, pole_q, worse", [
    (1e6, 10e6, "i"),
    (10e6, 1e6, "q"),
])
def test_known_loops(tmp_path, pole_i, pole_q, worse):
    result, figures = run_known(tmp_path, pole_i=pole_i, pole_q=pole_q)
    assert "cm_loop_pm_deg" in figures, result.stdout + result.stderr
    for core, gain, pole in (("i", 100, pole_i), ("q", 50, pole_q)):
        gain_db, unity_mhz, margin = expected(gain, pole)
        assert figures[f"cm_loop_{core}_gain_db"] == pytest.approx(gain_db, abs=0.05)
        assert figures[f"cm_loop_{core}_ugf_mhz"] == pytest.approx(unity_mhz, rel=0.02)
        assert figures[f"cm_loop_{core}_pm_deg"] == pytest.approx(margin, abs=1.0)
    for name in ("gain_db", "ugf_mhz", "pm_deg"):
        assert figures[f"cm_loop_{name}"] == figures[f"cm_loop_{worse}_{name}"]


def test_margins_differ(tmp_path):
    # the two orders above must not pass on equal margins
    _, first = run_known(tmp_path, pole_i=1e6, pole_q=10e6)
    assert first["cm_loop_i_pm_deg"] < first["cm_loop_q_pm_deg"] - 20


# -----------------------------------------------------------------------------
# Loops that must not pass
# -----------------------------------------------------------------------------
def test_positive_feedback_has_no_margin(tmp_path):
    _, figures = run_known(tmp_path, sign=-1)
    assert figures["cm_loop_pm_deg"] < 0


def test_loop_under_unity_gives_no_figure(tmp_path):
    result, figures = run_known(tmp_path, gain_i=0.5)
    assert "cm_loop_pm_deg" not in figures
    assert "failed" in result.stdout + result.stderr
