# =============================================================================
# test_measure.py  Known answers and refusals of each measurement
# =============================================================================

import numpy as np
import pytest

from gumtank import measure
from signals import AMPLITUDE, FREQ, VDD, grid, lo_set, logistic, square, tank

PERIOD = 1.0 / FREQ


@pytest.fixture(scope="module")
def time():
    return grid(400e-9)


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------
def test_rising_edges_at_zero(time):
    signal = 0.15 * np.sin(2 * np.pi * FREQ * time)
    edges = measure.rising_edges(time, signal, 0.0)
    assert len(edges) == 359
    assert edges[:3] == pytest.approx(np.array([1, 2, 3]) * PERIOD, abs=0.1e-12)


def test_rising_edges_at_level(time):
    signal = 0.3 * np.sin(2 * np.pi * FREQ * time)
    edges = measure.rising_edges(time, signal, 0.15)
    assert edges[0] == pytest.approx(PERIOD / 12, abs=0.5e-12)
    assert measure.rising_edges(time, -signal, 0.15)[0] == pytest.approx(PERIOD * 7 / 12, abs=0.5e-12)


def test_frequency(time):
    assert measure.frequency(time, *tank(time)) == pytest.approx(900.0, abs=0.01)
    assert measure.frequency(time, *tank(time, freq=450e6)) == pytest.approx(450.0, abs=0.01)


def test_frequency_dead(time):
    with pytest.raises(measure.MissingEdges):
        measure.frequency(time, *tank(time, amplitude=0.0))


def test_frequency_stops_in_window(time):
    envelope = np.where(time < 300e-9, AMPLITUDE, 0.0)
    with pytest.raises(measure.MissingEdges, match="no rising edge"):
        measure.frequency(time, *tank(time, amplitude=envelope))


# -----------------------------------------------------------------------------
# Settled amplitude
# -----------------------------------------------------------------------------
def test_amplitude_differential(time):
    positive, negative = tank(time)
    assert measure.settled_amplitude(time, positive, negative) == pytest.approx(0.300, abs=1e-4)
    assert measure.settled_amplitude(time, negative, positive) == pytest.approx(0.300, abs=1e-4)


def test_amplitude_coarse_samples():
    time = grid(400e-9, step=97e-12)
    assert measure.settled_amplitude(time, *tank(time)) == pytest.approx(0.300, rel=2e-3)


def test_amplitude_slow_drift_passes(time):
    envelope = AMPLITUDE * (1 + 0.01 * time / 400e-9)
    assert measure.settled_amplitude(time, *tank(time, amplitude=envelope)) == pytest.approx(0.30225, abs=2e-4)


@pytest.mark.parametrize("sign", [+1, -1])
def test_amplitude_moving(time, sign):
    envelope = AMPLITUDE * (1 + sign * 0.03 * (time - 200e-9) / 200e-9)
    with pytest.raises(measure.UnsettledAmplitude, match="moving"):
        measure.settled_amplitude(time, *tank(time, amplitude=envelope))


def test_amplitude_small(time):
    with pytest.raises(measure.UnsettledAmplitude, match="below"):
        measure.settled_amplitude(time, *tank(time, amplitude=0.08))


def test_amplitude_dead(time):
    noise = np.random.default_rng(1).normal(0.0, 1e-6, time.shape)
    with pytest.raises(measure.UnsettledAmplitude):
        measure.settled_amplitude(time, 0.6 + noise, np.full_like(time, 0.6))


def test_amplitude_short_record():
    time = grid(150e-9)
    with pytest.raises(measure.NoFigure, match="shorter"):
        measure.settled_amplitude(time, *tank(time))


# -----------------------------------------------------------------------------
# Start-up time
# -----------------------------------------------------------------------------
ENABLE = 50e-9


@pytest.fixture(scope="module")
def long_time():
    return grid(1000e-9, step=20e-12)


def test_startup_known(long_time):
    envelope = logistic(long_time, 0.35, 300e-9, 20e-9)
    expected = (300e-9 + 20e-9 * np.log(9) - ENABLE) * 1e9
    t90 = measure.startup_time(long_time, *tank(long_time, amplitude=envelope), ENABLE)
    assert t90 == pytest.approx(expected, abs=2.0)


def test_startup_counts_from_enable(long_time):
    envelope = logistic(long_time, 0.35, 300e-9, 20e-9)
    early = measure.startup_time(long_time, *tank(long_time, amplitude=envelope), 10e-9)
    late = measure.startup_time(long_time, *tank(long_time, amplitude=envelope), 110e-9)
    assert early - late == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("name, envelope", [
    ("dead", lambda time: np.zeros_like(time)),
    ("decaying kick", lambda time: 0.4 * np.exp(-np.maximum(time - ENABLE, 0) / 30e-9)),
    ("still growing", lambda time: 0.01 * np.exp(time / 150e-9)),
    ("late start", lambda time: logistic(time, 0.35, 900e-9, 20e-9)),
])
def test_startup_no_figure(long_time, name, envelope):
    with pytest.raises(measure.NoFigure):
        measure.startup_time(long_time, *tank(long_time, amplitude=envelope(long_time)), ENABLE)


def test_startup_enable_in_window(long_time):
    envelope = logistic(long_time, 0.35, 300e-9, 20e-9)
    with pytest.raises(measure.NoFigure, match="enable"):
        measure.startup_time(long_time, *tank(long_time, amplitude=envelope), 900e-9)


# -----------------------------------------------------------------------------
# Edge spacing and phase error
# -----------------------------------------------------------------------------
def spacing(time, **phases):
    return measure.edge_spacing_errors(time, *lo_set(time, **phases), VDD / 2)


def error(time, **phases):
    return measure.phase_error(time, *lo_set(time, **phases), VDD / 2)


def test_quadrature_exact(time):
    assert spacing(time) == pytest.approx([0.0, 0.0, 0.0], abs=0.01)
    assert error(time) == pytest.approx(0.0, abs=0.01)


def test_q_leading(time):
    assert spacing(time, q_deg=-90.0) == pytest.approx([180.0, 0.0, -180.0], abs=0.01)
    assert error(time, q_deg=-90.0) == pytest.approx(180.0, abs=0.01)


@pytest.mark.parametrize("shift", [+10.0, -10.0])
def test_q_late_and_early(time, shift):
    assert spacing(time, q_deg=90.0 + shift) == pytest.approx([shift, 0.0, shift], abs=0.01)
    assert error(time, q_deg=90.0 + shift) == pytest.approx(10.0, abs=0.01)


def test_worst_spacing_both_orders(time):
    assert error(time, q_deg=93.0, i_minus_deg=175.0, q_minus_deg=270.0) == pytest.approx(5.0, abs=0.01)
    assert error(time, q_deg=85.0, i_minus_deg=183.0, q_minus_deg=270.0) == pytest.approx(5.0, abs=0.01)
    assert error(time, q_deg=90.0, i_minus_deg=181.0, q_minus_deg=266.0) == pytest.approx(4.0, abs=0.01)


def test_spacing_uses_rising_edges(time):
    outputs = [square(time, 0.0, 150.0), square(time, 90.0, 300.0),
               square(time, 180.0, 250.0), square(time, 270.0, 60.0)]
    errors = measure.edge_spacing_errors(time, *outputs, VDD / 2)
    assert errors == pytest.approx([0.0, 0.0, 0.0], abs=0.01)


def test_spacing_output_stuck(time):
    outputs = lo_set(time)
    outputs[3] = np.zeros_like(time)
    with pytest.raises(measure.MissingEdges, match="Q-"):
        measure.phase_error(time, *outputs, VDD / 2)


def test_spacing_output_stops(time):
    outputs = lo_set(time)
    outputs[1] = np.where(time < 320e-9, outputs[1], VDD)
    with pytest.raises(measure.MissingEdges, match="Q\\+"):
        measure.phase_error(time, *outputs, VDD / 2)


def test_spacing_few_cycles(time):
    with pytest.raises(measure.MissingEdges):
        measure.phase_error(time, *lo_set(time), VDD / 2, window=4e-9)


def test_spacing_unlocked(time):
    outputs = lo_set(time)
    outputs[1] = square(time, 90.0, freq=905e6)
    outputs[3] = square(time, 270.0, freq=905e6)
    with pytest.raises(measure.MissingEdges, match="period"):
        measure.phase_error(time, *outputs, VDD / 2)


def test_spacing_slipping(time):
    outputs = lo_set(time)
    outputs[1] = square(time, 90.0, freq=900.3e6)
    outputs[3] = square(time, 270.0, freq=900.3e6)
    with pytest.raises(measure.MissingEdges, match="moves"):
        measure.phase_error(time, *outputs, VDD / 2)


# -----------------------------------------------------------------------------
# LO swing
# -----------------------------------------------------------------------------
def test_swing_percent(time):
    half = 0.5 * square(time, 0.0)
    assert measure.swing(time, half, VDD) == pytest.approx(50.0, abs=1e-6)
    assert measure.swing(time, half, 0.6) == pytest.approx(100.0, abs=1e-6)


def test_lo_swing_worst_both_orders(time):
    outputs = [scale * square(time, phase) for scale, phase in ((1.0, 0), (0.95, 90), (0.8, 180), (0.99, 270))]
    assert measure.lo_swing(time, outputs, VDD) == pytest.approx(80.0, abs=1e-6)
    assert measure.lo_swing(time, outputs[::-1], VDD) == pytest.approx(80.0, abs=1e-6)


def test_swing_counts_window_only(time):
    signal = np.where(time < 150e-9, square(time, 0.0), 0.6 + 0.1 * square(time, 0.0))
    assert measure.swing(time, signal, VDD) == pytest.approx(10.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------
def ripple(time, mean=1e-3):
    return mean * (1 + 4 * np.sin(2 * np.pi * FREQ * time + 0.3))


def test_power_known(time):
    assert measure.supply_power(time, ripple(time), VDD, PERIOD) == pytest.approx(1.2, rel=1e-4)
    assert measure.supply_power(time, ripple(time), 0.6, PERIOD) == pytest.approx(0.6, rel=1e-4)


def test_power_whole_periods(time):
    window = 2.6 * PERIOD
    assert measure.supply_power(time, ripple(time), VDD, PERIOD, window=window) == pytest.approx(1.2, rel=1e-4)


@pytest.mark.parametrize("mean", [-1e-3, 0.0])
def test_power_wrong_sign(time, mean):
    with pytest.raises(measure.SupplySignError):
        measure.supply_power(time, np.full_like(time, mean), VDD, PERIOD)


# -----------------------------------------------------------------------------
# Tuning cover margin
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("bands, expected", [
    ([(830, 950)], 10.0),
    ([(835, 880), (875, 945)], 2.5),
    ([(838, 900), (895, 945)], 2.0),
    ([(835, 900), (895, 942)], 2.0),
    ([(835, 880), (883, 945)], -3.0),
    ([(835, 880), (883, 945), (884, 890)], -3.0),
    ([(845, 900), (895, 945)], -5.0),
    ([(835, 900), (895, 936)], -4.0),
    ([(835, 870), (872, 905), (906, 945)], -2.0),
    ([(835, 870), (871, 905), (907, 945)], -2.0),
    ([(700, 800), (960, 990)], -100.0),
])
def test_cover_margin(bands, expected):
    assert measure.cover_margin(bands) == pytest.approx(expected, abs=1e-9)
    assert measure.cover_margin(bands[::-1]) == pytest.approx(expected, abs=1e-9)
    swapped = [(high, low) for low, high in bands]
    assert measure.cover_margin(swapped) == pytest.approx(expected, abs=1e-9)


def test_cover_margin_refuses_nan():
    with pytest.raises(measure.MeasureError):
        measure.cover_margin([(835, float("nan"))])
    with pytest.raises(measure.MeasureError):
        measure.cover_margin([])


def test_tuning_fall_picks_the_smallest_drop():
    bands = [(1010.0, 978.0), (890.0, 864.0)]
    assert measure.tuning_fall(bands) == pytest.approx(26.0)
    assert measure.tuning_fall(bands[::-1]) == pytest.approx(26.0)


def test_tuning_fall_is_negative_for_a_rising_band():
    assert measure.tuning_fall([(978.0, 1010.0), (890.0, 864.0)]) == pytest.approx(-32.0)


def test_tuning_fall_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.tuning_fall([(900.0, float("nan"))])
    with pytest.raises(measure.MeasureError):
        measure.tuning_fall([])
