# =============================================================================
# test_measure.py  Known answers and refusals of each measurement
# =============================================================================

from pathlib import Path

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


def test_mean_current_either_sign(time):
    assert measure.mean_current(time, ripple(time), PERIOD) == pytest.approx(1e-3, rel=1e-4)
    assert measure.mean_current(time, -ripple(time, 2e-6), PERIOD) == pytest.approx(-2e-6, rel=1e-4)


def test_mean_current_short_record(time):
    with pytest.raises(measure.NoFigure):
        measure.mean_current(time, ripple(time), PERIOD, window=0.5 * PERIOD)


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


# -----------------------------------------------------------------------------
# Tuning read points
# -----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def read_bands(name):
    """Band table of a case file, one tuple of frequencies a band."""
    rows = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append(tuple(float(field) for field in line.split()[1:]))
    return rows


def quadrature_tanks(time, q_deg=90.0, q_amplitude=AMPLITUDE, q_freq=FREQ):
    return (*tank(time), *tank(time, amplitude=q_amplitude, freq=q_freq, delay_deg=q_deg))


def test_tank_reading_known(time):
    reading = measure.tank_reading(time, *quadrature_tanks(time, q_amplitude=0.25), window=40e-9)
    assert reading["freq_mhz"] == pytest.approx(900.0, abs=0.01)
    assert reading["amp_i"] == pytest.approx(0.300, abs=1e-4)
    assert reading["amp_q"] == pytest.approx(0.250, abs=1e-4)
    assert reading["tank_deg"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("shift", [+10.0, -10.0])
def test_tank_phase_error_late_and_early(time, shift):
    tanks = quadrature_tanks(time, q_deg=90.0 + shift)
    assert measure.tank_phase_error(time, *tanks) == pytest.approx(10.0, abs=0.01)


def test_tank_reading_flipped_sense(time):
    tanks = quadrature_tanks(time, q_deg=-90.0)
    assert measure.tank_phase_error(time, *tanks) == pytest.approx(180.0, abs=0.01)
    with pytest.raises(measure.NoFigure, match="not lagging"):
        measure.tank_reading(time, *tanks, window=40e-9)


def test_tank_reading_sense_limit(time):
    assert measure.tank_reading(time, *quadrature_tanks(time, q_deg=134.0), window=40e-9)["tank_deg"] == \
        pytest.approx(44.0, abs=0.01)
    with pytest.raises(measure.NoFigure, match="not lagging"):
        measure.tank_reading(time, *quadrature_tanks(time, q_deg=136.0), window=40e-9)


def test_tank_reading_q_dead(time):
    tanks = quadrature_tanks(time, q_amplitude=0.0)
    with pytest.raises(measure.NoFigure):
        measure.tank_reading(time, *tanks, window=40e-9)


def test_tank_reading_refuses_short_q(time):
    i_plus, i_minus, q_plus, q_minus = quadrature_tanks(time)
    with pytest.raises(measure.MeasureError, match="points"):
        measure.tank_reading(time, i_plus, i_minus, q_plus[:-10], q_minus, window=40e-9)


def test_tank_reading_q_off_frequency(time):
    tanks = quadrature_tanks(time, q_freq=910e6)
    with pytest.raises(measure.NoFigure, match="Q tank at 910"):
        measure.tank_reading(time, *tanks, window=40e-9)


def test_window_mean_ramp(time):
    ramp = 2.0 * time / 400e-9
    assert measure.window_mean(time, ramp, 100.005e-9, 300.005e-9) == pytest.approx(1.000025, abs=1e-9)
    assert measure.window_mean(time, ramp, 300e-9, 400e-9) == pytest.approx(1.75, abs=1e-9)


def test_window_mean_refuses_nan(time):
    level = np.full_like(time, 0.31)
    level[20000] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.window_mean(time, level, 150e-9, 250e-9)


def test_window_mean_outside_record(time):
    with pytest.raises(measure.NoFigure, match="outside"):
        measure.window_mean(time, np.ones_like(time), 300e-9, 500e-9)
    with pytest.raises(measure.NoFigure, match="outside"):
        measure.window_mean(time, np.ones_like(time), 300e-9, 200e-9)


def test_cycle_means_remove_ripple(time):
    level = 0.31 + 0.02 * np.sin(2 * np.pi * FREQ * time + 0.4) + 0.01 * np.sin(4 * np.pi * FREQ * time)
    stamps, means = measure.cycle_means(time, level, *tank(time))
    assert len(means) == 358
    assert stamps[0] == pytest.approx(2 * PERIOD, abs=1e-12)
    assert means == pytest.approx(np.full(358, 0.31), abs=2e-5)


def test_cycle_means_refuse_nan(time):
    level = np.full_like(time, 0.31)
    level[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, level, *tank(time))


def test_cycle_frequencies(time):
    stamps, frequencies = measure.cycle_frequencies(time, *tank(time, freq=450e6))
    assert frequencies == pytest.approx(np.full(len(frequencies), 450.0), rel=1e-6)
    assert stamps[0] == pytest.approx(2 / 450e6, abs=1e-12)


CHANGE = 50e-9
TAU = 20e-9


def approach(sign=+1, tau=TAU, final=0.3, step=0.1):
    stamps = np.arange(0.0, 400e-9, 1e-9)
    return stamps, final * (1 + sign * step * np.exp(-np.maximum(stamps - CHANGE, 0) / tau))


@pytest.mark.parametrize("sign", [+1, -1])
def test_settled_value_of_an_exponential(sign):
    stamps, values = approach(sign, tau=120e-9)
    final, tau = measure.settled_value(stamps, values, 399e-9, 100e-9)
    assert final == pytest.approx(0.3, abs=1e-9)
    assert tau == pytest.approx(120e-9, rel=1e-6)


def test_settled_value_flat_and_noisy():
    stamps = np.arange(0.0, 400e-9, 1e-9)
    values = 0.3 + 1e-6 * np.random.default_rng(2).normal(size=stamps.shape)
    final, tau = measure.settled_value(stamps, values, 399e-9, 100e-9)
    assert final == pytest.approx(0.3, abs=1e-5)
    assert tau == 0.0


@pytest.mark.parametrize("name, values", [
    ("ramp", lambda stamps: 0.3 + 0.05 * stamps / 400e-9),
    ("growth", lambda stamps: 0.3 + 1e-3 * np.exp(stamps / 100e-9)),
    ("ringing", lambda stamps: 0.3 + 0.01 * np.cos(2 * np.pi * stamps / 200e-9)),
])
def test_settled_value_without_decay(name, values):
    stamps = np.arange(0.0, 400e-9, 1e-9)
    final, tau = measure.settled_value(stamps, values(stamps), 399e-9, 100e-9)
    assert np.isnan(tau)
    assert final == pytest.approx(values(stamps)[-10:].mean(), abs=1e-12)


def test_settled_value_refuses_bad_input():
    stamps, values = approach()
    with pytest.raises(measure.NoFigure, match="no values"):
        measure.settled_value(stamps, values, 399e-9, 250e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_value(stamps, values[:-1], 399e-9, 100e-9)
    values[390] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.settled_value(stamps, values, 399e-9, 100e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_exponential(sign):
    stamps, values = approach(sign)
    assert measure.settle_time(stamps, values, CHANGE, 0.3, 0.01) == pytest.approx(TAU * np.log(10), abs=1.1e-9)
    assert measure.settle_time(stamps, values, CHANGE, 0.3, 0.001) == pytest.approx(TAU * np.log(100), abs=1.1e-9)


def test_settle_time_extrapolates_past_the_record():
    stamps, values = approach(tau=200e-9)
    expected = 200e-9 * np.log(10)
    assert measure.settle_time(stamps, values, CHANGE, 0.3, 0.01, tau=200e-9) == pytest.approx(expected, rel=1e-9)
    assert measure.settle_time(stamps, values, CHANGE, 0.3, 0.01) == np.inf


def test_settle_time_counts_from_change():
    stamps = np.arange(0.0, 400e-9, 1e-9)
    values = np.where(stamps < 150e-9, 0.2, 0.3)
    assert measure.settle_time(stamps, values, 100e-9, 0.3, 0.01) == pytest.approx(49e-9, abs=1e-12)
    assert measure.settle_time(stamps, values, 140e-9, 0.3, 0.01) == pytest.approx(9e-9, abs=1e-12)
    assert measure.settle_time(stamps, values, 200e-9, 0.3, 0.01) == 0.0


def test_settle_time_refuses_bad_input():
    stamps, values = approach()
    with pytest.raises(measure.NoFigure, match="no values"):
        measure.settle_time(stamps, values, 450e-9, 0.3, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(stamps, values[:-1], CHANGE, 0.3, 0.01)
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.settle_time(stamps, values, CHANGE, float("nan"), 0.01)
    values[100] = np.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.settle_time(stamps, values, CHANGE, 0.3, 0.01)


def test_detector_error_sign():
    assert measure.detector_error(0.330, 0.300) == pytest.approx(10.0, abs=1e-9)
    assert measure.detector_error(0.285, 0.300) == pytest.approx(-5.0, abs=1e-9)


def test_detector_error_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.detector_error(0.3, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.detector_error(float("nan"), 0.3)


def test_largest_magnitude_both_orders():
    assert measure.largest_magnitude([1.5, -4.2, 3.0]) == pytest.approx(4.2)
    assert measure.largest_magnitude([3.0, -4.2, 1.5][::-1]) == pytest.approx(4.2)
    assert measure.largest_magnitude([-1.0, 2.5]) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude([])


def test_amplitude_spread_both_orders():
    amplitudes = [0.33, 0.30, 0.36, 0.345]
    assert measure.amplitude_spread(amplitudes) == pytest.approx(1.2)
    assert measure.amplitude_spread(amplitudes[::-1]) == pytest.approx(1.2)


@pytest.mark.parametrize("amplitudes", [[], [0.3, float("nan")], [0.3, 0.0]])
def test_amplitude_spread_refuses(amplitudes):
    with pytest.raises(measure.MeasureError):
        measure.amplitude_spread(amplitudes)


@pytest.mark.parametrize("name, expected", [
    ("bands_even.txt", 3.0),
    ("bands_narrow_3.txt", 1.5),
    ("bands_narrow_12.txt", 1.5),
    ("bands_step_high_12.txt", 2.4),
    ("bands_step_low_12.txt", 2.2),
])
def test_fine_range_lsb(name, expected):
    assert measure.fine_range_lsb(read_bands(name)) == pytest.approx(expected, abs=1e-9)


def test_fine_range_ratios_use_both_neighbours():
    ratios = measure.fine_range_ratios(read_bands("bands_step_high_12.txt"))
    assert ratios[10] == pytest.approx(3.0)
    assert ratios[11] == pytest.approx(2.4)
    assert ratios[12] == pytest.approx(2.6)
    assert ratios[13] == pytest.approx(3.25)
    assert ratios[0] == pytest.approx(3.0) and ratios[15] == pytest.approx(3.25)


def test_fine_range_swapped_ends_read_negative():
    swapped = [(high, low) for low, high in read_bands("bands_even.txt")]
    with pytest.raises(measure.MeasureError, match="not below"):
        measure.fine_range_lsb(swapped[::-1])
    assert measure.fine_range_lsb([(970.0, 1000.0), (960.0, 990.0)]) == pytest.approx(-3.0)


@pytest.mark.parametrize("bands", [
    read_bands("bands_out_of_order.txt"),
    read_bands("bands_garbled.txt"),
    [(1000.0, 970.0)],
    [],
    [(1000.0, 970.0), (990.0, float("nan"))],
])
def test_fine_range_refuses(bands):
    with pytest.raises(measure.MeasureError):
        measure.fine_range_lsb(bands)
