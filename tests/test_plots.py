# =============================================================================
# test_plots.py  Input readers of the datasheet plots
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from signals import AMPLITUDE, logistic, qvco_columns, write_waves

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def build_with_tuning(tmp_path, extra=""):
    for corner in plots.CORNERS:
        folder = tmp_path / "spec" / "tuning" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / "plots_tuning.log").read_text() + extra)
    return tmp_path


# -----------------------------------------------------------------------------
# Tuning table
# -----------------------------------------------------------------------------
def test_tuning_table_known():
    bias, points = plots.read_tuning_table(CASES / "plots_tuning.log")
    assert bias == 2
    assert sorted(points) == list(range(16))
    assert points[0] == [(0.2, 1000.0), (1.0, 960.0)]
    assert points[13] == [(0.2, 871.5), (1.0, 830.0)]
    assert points[15] == [(0.2, 850.0), (1.0, 810.0)]
    assert all(len(pairs) == 2 for pairs in points.values())


@pytest.mark.parametrize("case, problem", [
    ("plots_tuning_garbled.log", "line 41: frequency '87l.500' is not a number"),
    ("plots_tuning_short.log",   "band 13 has no row at VTUNE 0.2 V"),
    ("plots_tuning_cut.log",     "no single 'sweep of N points' line"),
])
def test_tuning_table_bad(case, problem):
    with pytest.raises(plots.PlotInputError, match=problem) as error:
        plots.read_tuning_table(CASES / case)
    assert case in str(error.value)


def test_tuning_table_missing(tmp_path):
    with pytest.raises(plots.PlotInputError, match="no such file") as error:
        plots.read_tuning_table(tmp_path / "command.log")
    assert "command.log" in str(error.value)


# -----------------------------------------------------------------------------
# Model curves
# -----------------------------------------------------------------------------
def test_model_curves_known():
    curves = plots.read_model_curves(CASES / "plots_model_curve.log")
    assert curves == {0: [(0.2, 1001.25), (0.6, 980.0), (1.0, 962.5)], 15: [(0.2, 849.0), (1.0, 811.0)]}


def test_model_curves_absent():
    assert plots.read_model_curves(CASES / "plots_tuning.log") == {}


def test_model_curves_garbled():
    with pytest.raises(plots.PlotInputError, match="plots_model_curve_garbled.log: line 6: model_curve with 2"):
        plots.read_model_curves(CASES / "plots_model_curve_garbled.log")


def test_model_curves_every_band():
    curves = plots.read_model_curves(CASES / "plots_model_curve.log")
    with pytest.raises(plots.PlotInputError, match="0 points for band 1,"):
        plots.check_model_curves(curves, "command.log")


def test_tuning_needs_model_unless_allowed(tmp_path):
    build = build_with_tuning(tmp_path)
    with pytest.raises(plots.PlotInputError, match="tuning/tt/command.log: no model_curve lines"):
        plots.tuning_inputs(build)

    inputs = plots.tuning_inputs(build, allow_missing=True)
    assert list(inputs) == ["tt", "slow", "fast"]
    assert all(curves is None for _, _, curves in inputs.values())


def test_tuning_with_model(tmp_path):
    lines = "".join(f"model_curve {band} {vtune} {1000 - 10 * band - 50 * (vtune - 0.2):.3f}\n"
                    for band in range(16) for vtune in (0.2, 0.6, 1.0))
    bias, points, curves = plots.tuning_inputs(build_with_tuning(tmp_path, lines))["slow"]
    assert bias == 2
    assert curves[3] == [(0.2, 970.0), (0.6, 950.0), (1.0, 930.0)]


# -----------------------------------------------------------------------------
# Start-up envelope
# -----------------------------------------------------------------------------
def test_envelope_known(tmp_path):
    enable, middle = 20e-9, 120e-9
    columns = qvco_columns(duration=400e-9, amplitude=lambda time: logistic(time, AMPLITUDE, middle, 8e-9),
                           enable=enable)
    path = write_waves(tmp_path / "waves.txt", {name: columns[name] for name in ("time", "ip", "in", "en")})
    time, peak = plots.read_envelope(path)

    assert time[0] >= 0
    assert peak[-1] == pytest.approx(AMPLITUDE * 1e3, rel=0.01)
    half = time[np.argmax(peak >= AMPLITUDE * 1e3 / 2)]
    assert half == pytest.approx((middle - enable) * 1e9, abs=1.5)


def test_envelope_no_enable(tmp_path):
    columns = qvco_columns(duration=400e-9, enable=1.0)
    path = write_waves(tmp_path / "waves.txt", {name: columns[name] for name in ("time", "ip", "in", "en")})
    with pytest.raises(plots.PlotInputError, match="EN never rises"):
        plots.read_envelope(path)


def test_envelope_missing_column(tmp_path):
    columns = qvco_columns(duration=400e-9)
    path = write_waves(tmp_path / "waves.txt", {name: columns[name] for name in ("time", "ip", "in")})
    with pytest.raises(plots.PlotInputError, match="waves.txt: no column en"):
        plots.read_envelope(path)


def test_envelope_missing_file(tmp_path):
    with pytest.raises(plots.PlotInputError, match="waves.txt: no such file"):
        plots.read_envelope(tmp_path / "waves.txt")


# -----------------------------------------------------------------------------
# Mismatch samples
# -----------------------------------------------------------------------------
def quadrature_folder(tmp_path, errors):
    for sample, error in errors.items():
        folder = tmp_path / "spec" / "quadrature" / f"tt_band_8_bias_4_sample_{sample}"
        folder.mkdir(parents=True)
        text = (CASES / "plots_post.log").read_text().replace("9.643", f"{error}")
        (folder / "post.log").write_text(text)
    return tmp_path


def test_phase_error_known():
    assert plots.read_phase_error(CASES / "plots_post.log") == 9.643


def test_phase_error_garbled():
    with pytest.raises(plots.PlotInputError, match="plots_post_garbled.log: line 2: phase_error_deg '9.6.43'"):
        plots.read_phase_error(CASES / "plots_post_garbled.log")


def test_phase_error_absent(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("freq_mhz = 871.2596\n")
    with pytest.raises(plots.PlotInputError, match="post.log: 0 phase_error_deg lines"):
        plots.read_phase_error(path)


def test_mismatch_in_sample_order(tmp_path):
    errors = {sample: 0.5 * sample for sample in range(1, 12)}
    samples = plots.mismatch_inputs(quadrature_folder(tmp_path, errors))
    assert samples == [(sample, 0.5 * sample) for sample in range(1, 12)]


def test_mismatch_gap(tmp_path):
    with pytest.raises(plots.PlotInputError, match=r"samples \[2\] missing"):
        plots.mismatch_inputs(quadrature_folder(tmp_path, {1: 1.0, 3: 3.0}))


def test_mismatch_none(tmp_path):
    with pytest.raises(plots.PlotInputError, match="no tt_band_8_bias_4_sample_N folders"):
        plots.mismatch_inputs(tmp_path)


# -----------------------------------------------------------------------------
# Phase-noise model estimate
# -----------------------------------------------------------------------------
def test_pn_curve_known():
    assert plots.read_pn_curve(CASES / "plots_pn_curve.log") == [(1e5, -90.5), (1e6, -111.25), (1e7, -131.0)]


def test_pn_curve_garbled():
    with pytest.raises(plots.PlotInputError, match="plots_pn_curve_garbled.log: line 4: pn_curve '-111.25dB'"):
        plots.read_pn_curve(CASES / "plots_pn_curve_garbled.log")


def test_pn_curve_needs_log_unless_allowed(tmp_path):
    with pytest.raises(plots.PlotInputError, match="phase_noise/tt/command.log: no such file"):
        plots.phase_noise_inputs(tmp_path)
    assert plots.phase_noise_inputs(tmp_path, allow_missing=True) == {"tt": None, "slow": None, "fast": None}


def test_pn_curve_garbled_even_if_allowed(tmp_path):
    folder = tmp_path / "spec" / "phase_noise" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_pn_curve_garbled.log", folder / "command.log")
    with pytest.raises(plots.PlotInputError, match="line 4"):
        plots.phase_noise_inputs(tmp_path, allow_missing=True)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def test_main_names_the_missing_file(tmp_path, capsys):
    assert plots.main([str(tmp_path)]) == 1
    assert "spec/tuning/tt/command.log: no such file" in capsys.readouterr().err


def test_main_absent_model_fails(tmp_path, capsys):
    assert plots.main([str(build_with_tuning(tmp_path))]) == 1
    assert "no model_curve lines" in capsys.readouterr().err
