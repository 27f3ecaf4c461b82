# =============================================================================
# test_tuning_schedule.py  Trim and band sweep timing of the tuning bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("tuning_bench", ROOT / "benches" / "tuning.py")
tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning)

NS = 1e-9


# -----------------------------------------------------------------------------
# Sweep points and step lengths
# -----------------------------------------------------------------------------
def test_sweep_reads_every_band_at_both_ends_once():
    points = [(tuning.TRIM_BAND, tuning.TRIM_VTUNE)] + tuning.SWEEP
    assert len(points) == 2 * tuning.BAND_CODES
    assert set(points) == {(band, vtune) for band in range(tuning.BAND_CODES) for vtune in tuning.FINE_ENDS}


def test_sweep_reads_bands_upwards_at_each_end():
    for vtune in (tuning.FINE_ENDS[0], tuning.FINE_ENDS[1]):
        bands = [band for band, end in tuning.SWEEP if end == vtune]
        runs = [bands[index + 1] - bands[index] for index in range(len(bands) - 1)]
        assert runs.count(1) >= len(bands) - 2, bands


def test_each_sweep_step_changes_one_thing():
    points = [(tuning.TRIM_BAND, tuning.TRIM_VTUNE)] + tuning.SWEEP
    for before, after in zip(points, points[1:]):
        assert (before[0] != after[0]) != (before[1] != after[1]), (before, after)


@pytest.mark.parametrize("before, after, settle_ns", [
    ((0, 1.0), (1, 1.0), 65),          # bit 0 turns on
    ((7, 0.2), (8, 0.2), 65 + 7 * 11),  # seven units turn off
    ((8, 1.0), (7, 1.0), 65 + 8 * 11),  # bit 3 turns off, eight units
    ((15, 1.0), (14, 1.0), 65 + 11),
    ((0, 1.0), (0, 0.2), 160),         # VTUNE alone
])
def test_step_length_known(before, after, settle_ns):
    assert tuning.step_length(before, after) == pytest.approx((settle_ns + 20) * NS)


def test_sweep_ends_follow_the_trimmed_read():
    start = tuning.trim_ends()[2]
    ends = tuning.sweep_ends(start)
    assert len(ends) == len(tuning.SWEEP)
    assert ends[0] == pytest.approx(start + (65 + 15 * 11 + 20) * NS)  # band 15 to 0, fifteen units off
    assert all(later > earlier for earlier, later in zip(ends, ends[1:]))


# -----------------------------------------------------------------------------
# Source levels
# -----------------------------------------------------------------------------
def test_pwl_switches_after_the_stop_with_an_edge():
    points = tuning.pwl_points([(0.0, 0.0), (100 * NS, 1.2), (200 * NS, 1.2), (300 * NS, 0.0)])
    assert points == [(0.0, 0.0),
                      (100 * NS + tuning.SWITCH_DELAY, 0.0), (100 * NS + tuning.SWITCH_DELAY + tuning.EDGE, 1.2),
                      (300 * NS + tuning.SWITCH_DELAY, 1.2), (300 * NS + tuning.SWITCH_DELAY + tuning.EDGE, 0.0)]
    assert tuning.SWITCH_DELAY > 2 * tuning.STROBE


def test_constant_pwl_has_two_points():
    assert tuning.pwl_points([(0.0, 0.6)]) == [(0.0, 0.6), (1.0, 0.6)]


@pytest.mark.parametrize("code", [0, 3, 7])
def test_sweep_holds_the_trimmed_code(code):
    bias, band, vtune, sweep = tuning.sweep_levels(code)
    start = tuning.trim_ends()[code]
    assert bias[-1][1] == code
    assert all(time < start for time, _ in bias)
    assert band[0] == (0.0, tuning.TRIM_BAND) and vtune[0] == (0.0, tuning.TRIM_VTUNE)
    assert band[1] == (start, 0)
    assert band[-1][1] == tuning.SWEEP[-1][0] and vtune[-1][1] == tuning.FINE_ENDS[0]
    assert sweep == tuning.sweep_ends(start)


def test_run_needs_a_window_for_each_read():
    with pytest.raises(ValueError):
        tuning.Run("bands", [1 * NS, 2 * NS], [20 * NS])
    run = tuning.Run("bands", [500 * NS, 600 * NS], [40 * NS, 20 * NS])
    assert run.change(0) == tuning.ENABLE_AT and run.change(1) == 500 * NS and run.end() == 600 * NS
