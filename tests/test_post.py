# =============================================================================
# test_post.py  Bench post script on generated run folders
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gumtank import post
from signals import AMPLITUDE, VDD, lo_set, logistic, qvco_columns, write_waves

ROOT = Path(__file__).resolve().parent.parent


def run(folder, bench, capsys, vdd=VDD):
    code = post.main([bench, str(folder), "--vdd", str(vdd)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def folder_with(tmp_path, **options):
    write_waves(tmp_path / "waves.txt", qvco_columns(**options))
    return tmp_path


# -----------------------------------------------------------------------------
# Quadrature
# -----------------------------------------------------------------------------
def test_quadrature_settled(tmp_path, capsys):
    code, figures, err = run(folder_with(tmp_path), "quadrature", capsys)
    assert code == 0, err
    assert list(figures) == ["freq_mhz", "phase_error_deg", "lo_swing_pct", "power_mw", "amp_mv"]
    assert figures["freq_mhz"] == pytest.approx(900.0, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert figures["lo_swing_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.0 * 1e-3 * VDD * 1e3, rel=1e-3)
    assert figures["amp_mv"] == pytest.approx(AMPLITUDE * 1e3, abs=0.2)
    assert "phase_error_deg" in (tmp_path / "measure.txt").read_text()


def test_quadrature_q_leading(tmp_path, capsys):
    code, figures, _ = run(folder_with(tmp_path, q_deg=-90.0), "quadrature", capsys)
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(180.0, abs=0.01)


def tank_error(folder):
    for line in (folder / "measure.txt").read_text().splitlines():
        if line.startswith("tank_phase_error_deg"):
            return line.split()[1]
    raise AssertionError("no tank_phase_error_deg line")


@pytest.mark.parametrize("tank_deg, expected", [(93.0, 3.0), (87.0, 3.0), (-90.0, 180.0)])
def test_quadrature_tank_error_apart_from_lo(tmp_path, capsys, tank_deg, expected):
    code, figures, _ = run(folder_with(tmp_path, q_deg=tank_deg, lo_q_deg=90.0), "quadrature", capsys)
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert float(tank_error(tmp_path)) == pytest.approx(expected, abs=0.02)


def test_quadrature_tank_error_none_when_q_tank_dead(tmp_path, capsys):
    run(folder_with(tmp_path, q_amplitude=lambda time: np.zeros_like(time)), "quadrature", capsys)
    assert tank_error(tmp_path) == "none"


def test_quadrature_vdd_from_environment(tmp_path, capsys, monkeypatch):
    folder_with(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    code = post.main(["quadrature"])
    out = capsys.readouterr().out
    assert code == 0
    assert "lo_swing_pct = 200.00" in out
    assert "power_mw = 1.2000" in out


@pytest.mark.parametrize("name, envelope", [
    ("dead", lambda time: np.zeros_like(time)),
    ("decaying", lambda time: 0.4 * np.exp(-time / 50e-9)),
    ("still growing", lambda time: 0.01 * np.exp(time / 120e-9)),
    ("small", lambda time: np.full_like(time, 0.08)),
])
def test_quadrature_unsettled_prints_nothing(tmp_path, capsys, name, envelope):
    code, figures, err = run(folder_with(tmp_path, amplitude=envelope), "quadrature", capsys)
    assert code == 2
    assert figures == {}
    assert "amplitude" in err
    assert "none" in (tmp_path / "measure.txt").read_text()


def test_quadrature_q_tank_dead(tmp_path, capsys):
    code, figures, err = run(folder_with(tmp_path, q_amplitude=0.0), "quadrature", capsys)
    assert code == 2
    assert figures == {}
    assert "Q tank" in err


def test_quadrature_lo_stuck(tmp_path, capsys):
    code, figures, err = run(folder_with(tmp_path, lo=False), "quadrature", capsys)
    assert code == 2
    assert "phase_error_deg" not in figures
    assert figures["lo_swing_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "rising edges" in err


def test_quadrature_supply_sign(tmp_path, capsys):
    code, figures, err = run(folder_with(tmp_path, supply=-1e-3), "quadrature", capsys)
    assert code == 2
    assert "power_mw" not in figures
    assert "swapped sign" in err


def test_quadrature_reads_the_settled_end(tmp_path, capsys):
    # Q+ and Q- 0.8 degree late and half the supply current until 250 ns of a
    # 400 ns record: the last 100 ns read neither, where the whole 200 ns
    # window reads 0.2 degree late and 12.5% less power.
    columns = qvco_columns()
    time = columns["time"]
    late = lo_set(time, 90.8, q_minus_deg=270.8)
    early = time < 250e-9
    columns["lo_qp"] = np.where(early, late[1], columns["lo_qp"])
    columns["lo_qn"] = np.where(early, late[3], columns["lo_qn"])
    columns["supply"] = np.where(early, 0.5, 1.0) * columns["supply"]
    write_waves(tmp_path / "waves.txt", columns)
    code, figures, err = run(tmp_path, "quadrature", capsys)
    assert code == 0, err
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=0.02)
    assert figures["power_mw"] == pytest.approx(2.0 * 1e-3 * VDD * 1e3, rel=1e-3)


def test_quadrature_amplitude_gate_spans_the_whole_window(tmp_path, capsys):
    # 3% of amplitude gained between 200 and 300 ns, flat over the last 100 ns
    def envelope(time):
        return AMPLITUDE * (1.0 + 0.03 * np.clip((time - 200e-9) / 100e-9, 0.0, 1.0))

    code, figures, err = run(folder_with(tmp_path, amplitude=envelope), "quadrature", capsys)
    assert code == 2
    assert figures == {}
    assert "still moving" in err


# -----------------------------------------------------------------------------
# Startup
# -----------------------------------------------------------------------------
def growth(middle):
    return lambda time: logistic(time, 0.35, middle, 20e-9)


def test_startup_known(tmp_path, capsys):
    folder_with(tmp_path, duration=800e-9, amplitude=growth(300e-9), enable=50e-9)
    code, figures, err = run(tmp_path, "startup", capsys)
    assert code == 0, err
    assert figures["t90_ns"] == pytest.approx(300 + 20 * np.log(9) - 50, abs=2.0)
    assert figures["amp_mv"] == pytest.approx(350.0, abs=0.5)


@pytest.mark.parametrize("i_middle, q_middle", [(300e-9, 350e-9), (350e-9, 300e-9)])
def test_startup_later_tank(tmp_path, capsys, i_middle, q_middle):
    folder_with(tmp_path, duration=800e-9, amplitude=growth(i_middle), q_amplitude=growth(q_middle),
                enable=50e-9)
    code, figures, err = run(tmp_path, "startup", capsys)
    assert code == 0, err
    assert figures["t90_ns"] == pytest.approx(350 + 20 * np.log(9) - 50, abs=2.0)


def test_startup_late(tmp_path, capsys):
    folder_with(tmp_path, duration=800e-9, amplitude=growth(700e-9), enable=50e-9)
    code, figures, err = run(tmp_path, "startup", capsys)
    assert code == 2
    assert figures == {}


def test_startup_without_enable(tmp_path, capsys):
    folder_with(tmp_path, duration=800e-9, amplitude=growth(300e-9), enable=2000e-9)
    code, figures, err = run(tmp_path, "startup", capsys)
    assert code == 2
    assert "t90_ns" not in figures
    assert "en never rises" in err


# -----------------------------------------------------------------------------
# Core pair alone
# -----------------------------------------------------------------------------
def core_folder(tmp_path, **options):
    columns = qvco_columns(**options)
    write_waves(tmp_path / "waves.txt", {name: columns[name] for name in ("time", "ip", "in", "qp", "qn")})
    return tmp_path


@pytest.mark.parametrize("q_deg, expected", [(93.0, 3.0), (87.0, 3.0), (96.0, 6.0), (-90.0, 180.0)])
def test_core_tank_error(tmp_path, capsys, q_deg, expected):
    code, figures, err = run(core_folder(tmp_path, q_deg=q_deg), "core", capsys)
    assert code == 0, err
    assert list(figures) == ["freq_mhz", "phase_error_deg", "amp_mv"]
    assert figures["phase_error_deg"] == pytest.approx(expected, abs=0.02)
    assert figures["freq_mhz"] == pytest.approx(900.0, abs=0.01)


def test_core_q_tank_dead(tmp_path, capsys):
    code, figures, err = run(core_folder(tmp_path, q_amplitude=0.0), "core", capsys)
    assert code == 2
    assert figures == {}
    assert "Q tank amplitude" in err


def test_core_needs_tank_columns(tmp_path, capsys):
    columns = qvco_columns()
    write_waves(tmp_path / "waves.txt", {name: columns[name] for name in ("time", "ip", "in", "qp")})
    code, figures, err = run(tmp_path, "core", capsys)
    assert code == 2
    assert figures == {}
    assert "no column qn" in err


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
def test_missing_waves(tmp_path, capsys):
    code, figures, err = run(tmp_path, "quadrature", capsys)
    assert code == 2
    assert figures == {}
    assert "no such file" in err


def test_garbled_waves(tmp_path, capsys):
    folder_with(tmp_path)
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[5000] = lines[5000].replace("e-01", "e-O1", 1)
    path.write_text("".join(lines))
    code, figures, err = run(tmp_path, "startup", capsys)
    assert code == 2
    assert figures == {}
    assert "non-numeric" in err


def test_missing_column(tmp_path, capsys):
    columns = qvco_columns()
    del columns["supply"]
    write_waves(tmp_path / "waves.txt", columns)
    code, figures, err = run(tmp_path, "quadrature", capsys)
    assert code == 2
    assert figures == {}
    assert "no column supply" in err


def test_missing_vdd(tmp_path, capsys, monkeypatch):
    folder_with(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = post.main(["quadrature", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert "SIGNOFF_VDD" in err


def test_module_command(tmp_path):
    folder_with(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, "-m", "gumtank.post", "quadrature"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "freq_mhz = 900.0000" in result.stdout
