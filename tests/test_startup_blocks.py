# =============================================================================
# test_startup_blocks.py  Known answers and refusals of the start-up figures
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gumtank import startup_blocks
from gumtank.measure import MeasureError, NoFigure
from signals import write_waves

ROOT   = Path(__file__).resolve().parent.parent
VDD    = 1.2
EDGE   = 20e-9
SLOPE  = 200e-12
TIME   = np.arange(0, 400e-9 + 1e-13, 100e-12)
ENABLE = VDD * np.clip((TIME - EDGE) / SLOPE, 0.0, 1.0)
AT_EN  = EDGE + SLOPE / 2


def settling(level, parked, tau, delay=0.0):
    """Parked until the EN edge, then first-order from the edge (plus delay) to level."""
    start = AT_EN + delay
    return np.where(TIME < start, parked, level + (parked - level) * np.exp(-(TIME - start) / tau))


def expected_ns(level, parked, tau, delay=0.0):
    return (delay + tau * np.log(abs(parked - level) / (0.01 * abs(level)))) * 1e9


def run(folder, bench, capsys, vdd=VDD):
    code = startup_blocks.main([bench, str(folder), "--vdd", str(vdd)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def test_enable_edge_known():
    assert startup_blocks.enable_edge(TIME, ENABLE, VDD) == pytest.approx(AT_EN, abs=1e-13)


def test_enable_never_rises():
    with pytest.raises(NoFigure, match="never rises"):
        startup_blocks.enable_edge(TIME, np.zeros_like(TIME), VDD)
    with pytest.raises(NoFigure, match="never rises"):
        startup_blocks.enable_edge(TIME, VDD - ENABLE, VDD)


@pytest.mark.parametrize("level, parked, tau", [
    (63.2e-3, 0.0, 15e-9),      # reference current from zero
    (0.806, 1.2, 40e-9),        # tank common mode falling from VDD
    (0.537, 0.0, 60e-9),        # MP gate bias rising from ground
])
def test_startup_settle_known(level, parked, tau):
    signal = settling(level, parked, tau)
    settle = startup_blocks.startup_settle(TIME, signal, AT_EN, level)
    assert settle * 1e9 == pytest.approx(expected_ns(level, parked, tau), abs=0.1)


def test_startup_settle_catches_factor_of_two():
    slow = startup_blocks.startup_settle(TIME, settling(0.5, 0.0, 30e-9), AT_EN, 0.5)
    fast = startup_blocks.startup_settle(TIME, settling(0.5, 0.0, 15e-9), AT_EN, 0.5)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_startup_settle_inside_at_once():
    # a signal that jumps to its level just after the edge settles at once
    signal = np.where(TIME < AT_EN + 0.05e-9, 0.0, 0.5)
    assert startup_blocks.startup_settle(TIME, signal, AT_EN, 0.5) < 0.2e-9


def test_never_leaves_zero():
    signal = 1e-9 * (1 - np.exp(-TIME / 100e-9))
    with pytest.raises(NoFigure, match="never left its parked level"):
        startup_blocks.startup_settle(TIME, signal, AT_EN, 63.2e-3)


def test_dc_solution_at_the_parked_level():
    with pytest.raises(NoFigure, match="shows no start-up"):
        startup_blocks.startup_settle(TIME, np.full_like(TIME, 1e-6), AT_EN, 1.05e-6)


def test_starts_but_not_settled_by_the_end():
    with pytest.raises(NoFigure, match="still outside"):
        startup_blocks.startup_settle(TIME, settling(0.5, 0.0, 200e-9), AT_EN, 0.5)


def test_settles_elsewhere():
    # a run that starts but rests 5% off the DC solution has no figure
    with pytest.raises(NoFigure, match="still outside"):
        startup_blocks.startup_settle(TIME, settling(0.525, 0.0, 15e-9), AT_EN, 0.5)


def test_startup_settle_refuses_garbled():
    signal = settling(0.5, 0.0, 15e-9)
    signal[200] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        startup_blocks.startup_settle(TIME, signal, AT_EN, 0.5)
    with pytest.raises(MeasureError, match="garbled"):
        startup_blocks.startup_settle(TIME, signal[:-1], AT_EN, 0.5)
    with pytest.raises(MeasureError, match="operating point"):
        startup_blocks.startup_settle(TIME, settling(0.5, 0.0, 15e-9), AT_EN, float("nan"))


@pytest.mark.parametrize("settles", [{"cm_i": 140e-9, "vbp_i": 90e-9}, {"vbp_i": 90e-9, "cm_i": 140e-9}])
def test_slowest_both_orders(settles):
    assert startup_blocks.slowest(settles) == ("cm_i", 140e-9)


def test_slowest_refused():
    with pytest.raises(MeasureError):
        startup_blocks.slowest({})
    with pytest.raises(MeasureError):
        startup_blocks.slowest({"cm_i": float("nan")})


def test_largest_swing():
    signal = np.where(TIME < 100e-9, 0.0, 3e-3 * np.sin(2 * np.pi * 900e6 * TIME))
    signal[5] = -0.5
    assert startup_blocks.largest_swing(TIME, signal, AT_EN) == pytest.approx(3e-3, rel=1e-3)


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
# operating point, parked level, time constant and delay of each signal
BENCH_SIGNALS = {
    "cm_startup": {"cm_i": (0.806, 1.2, 40e-9, 30e-9), "cm_q": (0.806, 1.2, 40e-9, 35e-9),
                   "vbp_i": (0.725, 0.0, 30e-9, 20e-9), "vbp_q": (0.725, 0.0, 30e-9, 20e-9)},
    "amp_detect_startup": {"reference": (48.6e-3, 0.0, 15e-9, 0.0), "gate_bias": (0.493, 0.0, 12e-9, 0.0),
                           "supply": (16.3e-6, 1e-11, 35e-9, 0.0)},
    "buffer_startup": {"gate_p": (0.572, 1.2, 4e-9, 0.0), "gate_n": (0.572, 1.2, 4e-9, 0.0),
                       "gate2_p": (0.575, 1.2, 7e-9, 0.0), "gate2_n": (0.575, 1.2, 7e-9, 0.0),
                       "gate_one": (0.572, 1.2, 4e-9, 0.0), "supply_pair": (195e-6, 1e-9, 10e-9, 0.0),
                       "supply_one": (108e-6, 1e-9, 9e-9, 0.0)},
}
SLOWEST = {"cm_startup": "cm_q", "amp_detect_startup": "supply", "buffer_startup": "supply_pair"}


def bench_folder(folder, bench, changes=None, swing=0.0, op_rows=1):
    signals = dict(BENCH_SIGNALS[bench])
    signals.update(changes or {})
    columns = {"time": TIME}
    for name, (level, parked, tau, delay) in signals.items():
        columns[name] = settling(level, parked, tau, delay)
    if bench == "cm_startup":
        columns["diff_i"] = np.where(TIME < 100e-9, 0.0, swing * np.sin(2 * np.pi * 900e6 * TIME))
        columns["diff_q"] = 0.2e-3 * np.sin(2 * np.pi * 900e6 * TIME)
    columns["enable"] = ENABLE
    write_waves(folder / "waves.txt", columns)
    levels = {"node": np.arange(op_rows, dtype=float)}
    levels.update({name: np.full(op_rows, level) for name, (level, _, _, _) in BENCH_SIGNALS[bench].items()})
    write_waves(folder / "op.txt", levels)
    return folder


@pytest.mark.parametrize("bench", sorted(BENCH_SIGNALS))
def test_bench_known(tmp_path, capsys, bench):
    code, figures, err = run(bench_folder(tmp_path, bench), bench, capsys)
    assert code == 0, err
    assert figures["enable_ns"] == pytest.approx(AT_EN * 1e9, abs=1e-3)
    for name, (level, parked, tau, delay) in BENCH_SIGNALS[bench].items():
        unit, scale = ("ua", 1e6) if name.startswith("supply") else ("mv", 1e3)
        assert figures[f"{name}_{unit}"] == pytest.approx(level * scale, rel=1e-6)
        assert figures[f"{name}_settle_ns"] == pytest.approx(expected_ns(level, parked, tau, delay), abs=0.1), name
    slowest = BENCH_SIGNALS[bench][SLOWEST[bench]]
    assert figures["settle_ns"] == pytest.approx(expected_ns(*slowest), abs=0.1)


def test_bench_one_signal_never_starts(tmp_path, capsys):
    # the Q loop's MP gate stays at ground while the rest settles
    code, figures, err = run(bench_folder(tmp_path, "cm_startup", {"vbp_q": (0.0, 0.0, 30e-9, 0.0)}),
                             "cm_startup", capsys)
    assert code == 2
    assert "settle_ns" not in figures
    assert "never left its parked level" in err


def test_bench_oscillating_tank(tmp_path, capsys):
    code, figures, err = run(bench_folder(tmp_path, "cm_startup", swing=0.3), "cm_startup", capsys)
    assert code == 2
    assert figures["diff_i_peak_mv"] == pytest.approx(300, rel=1e-3)
    assert "settle_ns" not in figures
    assert "oscillates" in err


def test_bench_quiet_tank_reads_its_swing(tmp_path, capsys):
    code, figures, err = run(bench_folder(tmp_path, "cm_startup", swing=2e-3), "cm_startup", capsys)
    assert code == 0, err
    assert figures["diff_i_peak_mv"] == pytest.approx(2.0, rel=1e-3)
    assert figures["diff_q_peak_mv"] == pytest.approx(0.2, rel=1e-3)


def test_bench_missing_waves(tmp_path, capsys):
    bench_folder(tmp_path, "buffer_startup")
    (tmp_path / "waves.txt").unlink()
    code, figures, err = run(tmp_path, "buffer_startup", capsys)
    assert code == 2
    assert figures == {}
    assert "waves.txt: no such file" in err


def test_bench_missing_operating_point(tmp_path, capsys):
    bench_folder(tmp_path, "amp_detect_startup")
    (tmp_path / "op.txt").unlink()
    code, figures, err = run(tmp_path, "amp_detect_startup", capsys)
    assert code == 2
    assert figures == {}
    assert "op.txt: no such file" in err


def test_bench_two_operating_points(tmp_path, capsys):
    code, figures, err = run(bench_folder(tmp_path, "amp_detect_startup", op_rows=2), "amp_detect_startup", capsys)
    assert code == 2
    assert figures == {}
    assert "one expected" in err


def test_bench_missing_column(tmp_path, capsys):
    bench_folder(tmp_path, "buffer_startup")
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().replace("gate2_n", "gate2_x", 1))
    code, figures, err = run(tmp_path, "buffer_startup", capsys)
    assert code == 2
    assert figures == {}
    assert "no column gate2_n" in err


def test_bench_garbled_waves(tmp_path, capsys):
    bench_folder(tmp_path, "cm_startup")
    path = tmp_path / "waves.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[2000] = lines[2000].replace("e-0", "e-O", 1)
    path.write_text("".join(lines))
    code, figures, err = run(tmp_path, "cm_startup", capsys)
    assert code == 2
    assert figures == {}
    assert "non-numeric" in err


def test_bench_cut_short(tmp_path, capsys):
    bench_folder(tmp_path, "cm_startup")
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text()[:-40])
    code, figures, err = run(tmp_path, "cm_startup", capsys)
    assert code == 2
    assert figures == {}


def test_bench_without_vdd(tmp_path, capsys, monkeypatch):
    bench_folder(tmp_path, "buffer_startup")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    code = startup_blocks.main(["buffer_startup", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 2
    assert out == ""
    assert "SIGNOFF_VDD" in err


# -----------------------------------------------------------------------------
# The detector bench's own deck on an ideal detector
# -----------------------------------------------------------------------------
def test_detector_deck_known(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the bench deck"
    title, body = (ROOT / "benches" / "amp_detect_startup.sp").read_text().split("\n", 1)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd={VDD}\n.include {ROOT / 'tests' / 'cases' / 'startup_ideal_detector.sp'}\n"
                    f"{body}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, timeout=120, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code, figures, err = run(tmp_path, "amp_detect_startup", capsys)
    assert code == 0, err
    assert figures["enable_ns"] == pytest.approx(AT_EN * 1e9, abs=0.01)
    assert figures["reference_mv"] == pytest.approx(50.0, rel=1e-4)
    assert figures["gate_bias_mv"] == pytest.approx(500.0, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx(20.0, rel=1e-4)
    for name, tau in (("reference", 10.0), ("gate_bias", 20.0), ("supply", 10.0)):
        assert figures[f"{name}_settle_ns"] == pytest.approx(tau * np.log(100), abs=0.5), name
    assert figures["settle_ns"] == pytest.approx(20 * np.log(100), abs=0.5)
