# =============================================================================
# test_amp_detect_loop.py  Detector loop bench on a known loop, end to end
# =============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gumtank import blocks

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "amp_detect_loop.sp"
KNOWN = ROOT / "tests" / "cases" / "amp_detect_loop_known.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_known(tmp_path, capsys, **params):
    """The bench's own control section on the known loop, then its post command."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench's control section"
    bench = BENCH.read_text()
    lines = [f".param {name}={value}" for name, value in params.items()]
    deck = tmp_path / "known.sp"
    deck.write_text(KNOWN.read_text() + "\n".join(lines) + "\n" + bench[bench.index(".control"):])
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, timeout=120, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    code = blocks.main(["amp_detect_loop", str(tmp_path), "--vdd", "1.2"])
    out, err = capsys.readouterr()
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return code, figures, result.stdout + result.stderr + err


def expected(gain=2000, second=20e6, rout=2e3):
    """DC gain in dB, unity-gain frequency in MHz and phase margin of the known loop."""
    freq = np.logspace(4, 10, 600001)
    load = 1 / (1 / 1e6 + 2j * np.pi * freq * 10e-12)
    loop = gain / ((1 + 1j * freq / 3e3) * (1 + 1j * freq / second)) * load / (load + rout)
    unity = np.argmax(np.abs(loop) < 1)
    return 20 * np.log10(abs(loop[0])), freq[unity] / 1e6, 180 + np.degrees(np.angle(loop[unity]))


@pytest.mark.parametrize("second", [20e6, 4e6])
def test_known_loop(tmp_path, capsys, second):
    code, figures, log = run_known(tmp_path, capsys, second=second)
    assert code == 0, log
    assert figures["amp_op_mv"] == pytest.approx([200, 310, 660], abs=0.01)
    gain_db, unity_mhz, margin = expected(second=second)
    assert figures["dc_gain_db"] == pytest.approx([gain_db] * 3, abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx([unity_mhz] * 3, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx([margin] * 3, abs=0.5)


def test_positive_feedback_has_no_margin(tmp_path, capsys):
    code, figures, log = run_known(tmp_path, capsys, sign=-1)
    assert code == 0, log
    assert max(figures["phase_margin_deg"]) < 0


def test_loop_under_unity_gives_no_figure(tmp_path, capsys):
    code, figures, log = run_known(tmp_path, capsys, gain=0.5)
    assert code == 2
    assert "phase_margin_deg" not in figures
    assert "never falls" in log
