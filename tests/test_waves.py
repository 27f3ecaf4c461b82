# =============================================================================
# test_waves.py  Waveform file reader
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gumtank import measure
from gumtank.waves import WaveformError, read_waves
from signals import grid, tank, write_waves

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Good files
# -----------------------------------------------------------------------------
def test_columns_by_name(tmp_path):
    time = grid(10e-9)
    ip, in_ = tank(time)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "in": in_, "ip": ip})
    waves = read_waves(path, ["ip", "in"])
    assert set(waves) == {"time", "ip", "in"}
    assert np.array_equal(waves["time"], np.array([float(f"{value:.8e}") for value in time]))
    assert waves["ip"] == pytest.approx(ip, abs=1e-8)
    assert waves["in"] == pytest.approx(in_, abs=1e-8)


def test_ngspice_wrdata(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the real wrdata format"
    shutil.copy(CASES / "sine_wrdata.sp", tmp_path)
    subprocess.run([ngspice, "-b", "sine_wrdata.sp"], cwd=tmp_path, check=True, timeout=60,
                   capture_output=True)

    waves = read_waves(tmp_path / "waves.txt", ["ip", "in", "en", "supply"])
    time = waves["time"]
    assert measure.frequency(time, waves["ip"], waves["in"]) == pytest.approx(900.0, abs=0.01)
    assert measure.settled_amplitude(time, waves["ip"], waves["in"]) == pytest.approx(0.300, abs=1e-3)
    assert measure.rising_edges(time, waves["en"], 0.6)[0] == pytest.approx(20.05e-9, abs=1e-12)
    assert np.mean(waves["supply"]) == pytest.approx(1.2e-3, rel=1e-3)


# -----------------------------------------------------------------------------
# Files that must be refused
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case, words", [
    ("waves_empty.txt", "empty"),
    ("waves_ragged.txt", "fields"),
    ("waves_text.txt", "non-numeric"),
    ("waves_nan.txt", "NaN"),
    ("waves_time_back.txt", "increasing"),
    ("waves_no_singlescale.txt", "repeated"),
])
def test_garbled_case(case, words):
    with pytest.raises(WaveformError, match=words):
        read_waves(CASES / case, ["ip"], min_points=2)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_waves(tmp_path / "waves.txt", ["ip"])


def test_missing_column(tmp_path):
    time = grid(10e-9)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": tank(time)[0]})
    with pytest.raises(WaveformError, match="no column in"):
        read_waves(path, ["ip", "in"])


def test_too_few_points(tmp_path):
    time = grid(0.5e-9)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": tank(time)[0]})
    with pytest.raises(WaveformError, match="points"):
        read_waves(path, ["ip"])


def test_header_only(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time            ip\n")
    with pytest.raises(WaveformError, match="0 points"):
        read_waves(path, ["ip"])


def test_repeated_time(tmp_path):
    time = grid(10e-9)
    time[50] = time[49]
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": tank(time)[0]})
    with pytest.raises(WaveformError, match="increasing"):
        read_waves(path, ["ip"])


def test_truncated_last_line(tmp_path):
    time = grid(10e-9)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": tank(time)[0]})
    path.write_text(path.read_text()[:-12])
    with pytest.raises(WaveformError, match="not terminated"):
        read_waves(path, ["ip"])


def test_no_header(tmp_path):
    time = grid(10e-9)
    path = write_waves(tmp_path / "waves.txt", {"time": time, "ip": tank(time)[0]})
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(WaveformError, match="no header"):
        read_waves(path, ["ip"])
