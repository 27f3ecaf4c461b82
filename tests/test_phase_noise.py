# =============================================================================
# test_phase_noise.py  Known answers and refusals of the phase-noise estimate
# =============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gumtank import measure
from gumtank import phase_noise as pn

CASES = Path(__file__).resolve().parent / "cases"

FREQ      = 860e6
PERIOD    = 1.0 / FREQ
AMPLITUDE = 0.4       # V, differential peak
STEP      = 10e-12    # s

# fit windows as the bench uses them
GUARD, SETTLE, WINDOW = 0.3e-9, 16e-9, 12e-9


def uniform_phases(count, offset=0.1):
    return offset + 2 * math.pi * np.arange(count) / count


# -----------------------------------------------------------------------------
# ISF rms, DC and fundamental
# -----------------------------------------------------------------------------
def test_sine_isf_rms_and_dc():
    phases = uniform_phases(16)
    values = 0.8 * np.cos(phases)
    assert pn.isf_rms(phases, values) == pytest.approx(0.8 / math.sqrt(2), abs=1e-12)
    assert pn.isf_dc(phases, values) == pytest.approx(0.0, abs=1e-12)


def test_isf_order_does_not_matter():
    phases = uniform_phases(16)
    order = [(slot * 5) % 16 for slot in range(16)]
    values = 0.8 * np.cos(phases) + 0.1
    assert pn.isf_rms(phases[order], values[order]) == pytest.approx(pn.isf_rms(phases, values), abs=1e-12)
    assert pn.isf_dc(phases[order], values[order]) == pytest.approx(0.1, abs=1e-12)


def test_isf_with_offset():
    phases = uniform_phases(16)
    values = 0.1 + 0.5 * np.cos(phases)
    assert pn.isf_dc(phases, values) == pytest.approx(0.1, abs=1e-12)
    assert pn.isf_rms(phases, values) == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), abs=1e-12)


def test_sine_isf_uneven_phases():
    phases = uniform_phases(16) + 0.08 * np.sin(3 * uniform_phases(16))
    values = np.cos(phases)
    assert pn.isf_rms(phases, values) == pytest.approx(1 / math.sqrt(2), rel=0.01, abs=0)
    assert abs(pn.isf_dc(phases, values)) < 0.01


def test_isf_fundamental_and_swapped_sign():
    phases = uniform_phases(16)
    amplitude, angle = pn.isf_fundamental(phases, 0.5 * np.cos(phases - 0.3))
    assert amplitude == pytest.approx(0.5, abs=1e-12)
    assert angle == pytest.approx(0.3, abs=1e-12)

    # A swapped sign puts the peak half a cycle away, which the bench refuses.
    _, swapped = pn.isf_fundamental(phases, -0.5 * np.cos(phases - 0.3))
    assert abs(swapped) == pytest.approx(math.pi - 0.3, abs=1e-12)


def test_isf_too_few_or_repeated_points():
    with pytest.raises(measure.MeasureError):
        pn.isf_rms([0.0, 1.0], [0.5, 0.2])
    with pytest.raises(measure.MeasureError):
        pn.isf_rms([0.0, 1.0, 1.0], [0.5, 0.2, 0.1])
    with pytest.raises(measure.MeasureError):
        pn.isf_dc([0.0, 1.0, 2.0], [0.5, math.nan, 0.1])


def test_largest_phase_gap_wraps():
    # gap from 270 deg round to 30 deg is 120 deg, whatever the order given
    phases = np.radians([120, 30, 270, 200, 60])
    assert math.degrees(pn.largest_phase_gap(phases)) == pytest.approx(120.0)
    assert math.degrees(pn.largest_phase_gap(phases[::-1])) == pytest.approx(120.0)


# -----------------------------------------------------------------------------
# Charge and ISF value
# -----------------------------------------------------------------------------
def triangle(peak=0.2e-3, base=100e-12, centre=5e-9):
    time = np.arange(0.0, 10e-9 + STEP / 2, STEP)
    current = peak * np.clip(1 - np.abs(time - centre) / (base / 2), 0.0, None)
    return time, current


def test_pulse_charge_triangle():
    # 0.2 mA over a 100 ps base: q = I_peak w / 2 = 10 fC, not the 20 fC of I_peak w
    time, current = triangle()
    assert pn.pulse_charge(time, current) == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert pn.pulse_centre(time, current) == pytest.approx(5e-9, abs=1e-15)


def test_pulses_found_and_cut_pulse_refused():
    time, current = triangle()
    double = current + np.roll(current, 200)
    spans = pn.pulses(time, double, 1e-9)
    assert len(spans) == 2
    assert [pn.pulse_charge(time[first:last], double[first:last]) for first, last in spans] == \
        pytest.approx([10e-15, 10e-15], rel=1e-9, abs=0)
    with pytest.raises(measure.NoFigure, match="end of the record"):
        pn.pulses(time, np.roll(current, 500), 1e-9)


def test_isf_value_and_charge():
    # 5 mrad from 8 fC on a 0.8 pC swing: Gamma = 5e-3 * 0.8e-12 / 8e-15 = 0.5
    assert pn.isf(5e-3, 8e-15, 0.8e-12) == pytest.approx(0.5)
    assert pn.isf(5e-3, 16e-15, 0.8e-12) == pytest.approx(0.25)
    assert pn.isf(-5e-3, 8e-15, 0.8e-12) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        pn.isf(5e-3, 0.0, 0.8e-12)


def test_linearity():
    assert pn.linearity(0.5, 0.5) == pytest.approx(1.0)
    assert pn.linearity(0.5, 1.0) == pytest.approx(2.0)
    assert pn.linearity(-0.4, -0.2) == pytest.approx(0.5)


def test_tank_charge():
    # 18 nH at 860 MHz: C = 1 / ((2 pi 860e6)^2 18e-9) = 1.9027 pF, times 0.4 V
    capacitance = pn.tank_capacitance(860e6, 18e-9)
    assert capacitance == pytest.approx(1.9027e-12, rel=1e-4, abs=0)
    assert pn.tank_charge(capacitance, 0.4) == pytest.approx(0.76109e-12, rel=1e-4, abs=0)


# -----------------------------------------------------------------------------
# Phase shift from zero crossings
# -----------------------------------------------------------------------------
def injected_tanks(injections, shifts, duration=400e-9, envelope=None, chirp=0.0):
    """Differential I and Q tanks, Q lagging by 90 deg, whose phase steps by each shift at its injection."""
    time = np.arange(0.0, duration + STEP / 2, STEP)
    phase = 2 * math.pi * FREQ * time * (1 + chirp * time / duration)
    for injection, shift in zip(injections, shifts):
        phase = phase + shift * (time >= injection)
    amplitude = AMPLITUDE if envelope is None else envelope(time)
    i_wave, q_wave = amplitude * np.sin(phase), amplitude * np.sin(phase - math.pi / 2)
    return time, 0.6 + i_wave / 2, 0.6 - i_wave / 2, 0.6 + q_wave / 2, 0.6 - q_wave / 2


def families(time, i_plus, i_minus, q_plus, q_minus):
    return [*pn.zero_crossings(time, i_plus, i_minus), *pn.zero_crossings(time, q_plus, q_minus)]


@pytest.mark.parametrize("shift", [+4e-3, -4e-3])
def test_phase_shift_sign(shift):
    # a phase advance brings the crossings earlier and reads positive
    injection = 100e-9 + 0.3 * PERIOD
    tanks = injected_tanks([injection], [shift])
    fit = pn.crossing_step(families(*tanks), injection, GUARD, SETTLE, WINDOW)
    assert fit["step"] == pytest.approx(-shift / (2 * math.pi * FREQ), abs=2e-15)
    assert pn.phase_shift(fit["step"], fit["period"]) == pytest.approx(shift, abs=1e-5)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-6, abs=0)


def test_injection_phase():
    # the I tank crosses zero rising at whole periods
    injection = 100e-9 + 0.25 * PERIOD
    fit = pn.crossing_step(families(*injected_tanks([injection], [1e-3])), injection, GUARD, SETTLE, WINDOW)
    assert pn.injection_phase(injection, fit["reference"], fit["period"]) == pytest.approx(math.pi / 2, abs=1e-4)


def test_sine_isf_recovered_from_crossings():
    # shifts of 5 mrad cos(x) at 16 phases, planned as the bench plans them,
    # give back an ISF of 0.5 cos(x) for 10 fC on 1 pC
    slots = [(slot * 5) % 16 for slot in range(16)]
    injections = [PERIOD * (70 + round(index * 30e-9 / PERIOD) + slot / 16) for index, slot in enumerate(slots)]
    shifts, expected = [], []
    for injection in injections:
        expected.append((2 * math.pi * FREQ * injection + sum(shifts)) % (2 * math.pi))
        shifts.append(5e-3 * math.cos(expected[-1]))
    tanks = injected_tanks(injections, shifts, duration=600e-9)
    crossings = families(*tanks)
    phases, values = [], []
    for injection in injections:
        fit = pn.crossing_step(crossings, injection, GUARD, SETTLE, WINDOW)
        phases.append(pn.injection_phase(injection, fit["reference"], fit["period"]))
        values.append(pn.isf(pn.phase_shift(fit["step"], fit["period"]), 10e-15, 1e-12))
    assert np.cos(np.array(phases) - expected) == pytest.approx(np.ones(16), abs=1e-6)
    assert np.array(values) == pytest.approx(0.5 * np.cos(phases), abs=1e-3)
    assert pn.isf_rms(phases, values) == pytest.approx(0.5 / math.sqrt(2), rel=1e-3, abs=0)
    assert pn.isf_dc(phases, values) == pytest.approx(0.0, abs=1e-3)
    assert pn.isf_fundamental(phases, values)[1] == pytest.approx(0.0, abs=0.01)


def test_crossing_step_missing_edges():
    injection = 100e-9
    tanks = injected_tanks([injection], [1e-3], envelope=lambda time: AMPLITUDE * (time < injection + 5e-9))
    with pytest.raises(measure.MissingEdges):
        pn.crossing_step(families(*tanks), injection, GUARD, SETTLE, WINDOW)


def test_crossing_step_drifting_frequency():
    # 8% of frequency drift over the record is no steady oscillation
    injection = 200e-9
    tanks = injected_tanks([injection], [1e-3], chirp=0.08)
    with pytest.raises(measure.NoFigure, match="stray"):
        pn.crossing_step(families(*tanks), injection, GUARD, SETTLE, WINDOW)


def test_crossing_step_too_large():
    injection = 100e-9
    tanks = injected_tanks([injection], [2.0])
    with pytest.raises(measure.NoFigure):
        pn.crossing_step(families(*tanks), injection, GUARD, SETTLE, WINDOW)


# -----------------------------------------------------------------------------
# Settled oscillation
# -----------------------------------------------------------------------------
def test_settled_tank():
    time, *tanks = injected_tanks([], [])
    amplitude_i, amplitude_q, frequency = pn.settled_tank(time, *tanks, 300e-9, 150e-9)
    assert amplitude_i == pytest.approx(AMPLITUDE, rel=1e-3, abs=0)
    assert amplitude_q == pytest.approx(AMPLITUDE, rel=1e-3, abs=0)
    assert frequency == pytest.approx(FREQ, rel=1e-5, abs=0)


@pytest.mark.parametrize("name, envelope", [
    ("growing", lambda time: AMPLITUDE * (0.5 + time / 400e-9)),
    ("dead", lambda time: 0.0 * time),
    ("stopping", lambda time: AMPLITUDE * (time < 250e-9)),
])
def test_settled_tank_refuses(name, envelope):
    time, *tanks = injected_tanks([], [], envelope=envelope)
    with pytest.raises(measure.NoFigure):
        pn.settled_tank(time, *tanks, 300e-9, 150e-9)


# -----------------------------------------------------------------------------
# Noise densities
# -----------------------------------------------------------------------------
def write_density(path, frequencies, densities):
    rows = [" frequency         onoise_spectrum  "]
    rows += [f" {frequency:.10e}  {math.sqrt(density):.10e} " for frequency, density in zip(frequencies, densities)]
    path.write_text("\n".join(rows) + "\n")


def test_read_density_squares(tmp_path):
    frequencies = np.logspace(3, 10, 71)
    write_density(tmp_path / "density.txt", frequencies, np.full(71, 4e-22))
    read_frequencies, densities = pn.read_density(tmp_path / "density.txt")
    assert read_frequencies == pytest.approx(frequencies)
    assert densities == pytest.approx(np.full(71, 4e-22), rel=1e-9, abs=0)


@pytest.mark.parametrize("name, match", [
    ("phase_noise_density_garbled.txt", "unreadable"),
    ("phase_noise_density_zero.txt", "zero"),
    ("phase_noise_density_no_header.txt", "header"),
    ("phase_noise_density_short.txt", "rows"),
    ("phase_noise_density_missing.txt", "no such file"),
])
def test_read_density_refuses(name, match):
    with pytest.raises(pn.DensityError, match=match):
        pn.read_density(CASES / name)


def test_density_at_interpolates_power_law():
    frequencies = np.logspace(3, 10, 71)
    assert pn.density_at(frequencies, 1e-15 / frequencies, 861e6) == pytest.approx(1e-15 / 861e6, rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        pn.density_at(frequencies, 1e-15 / frequencies, 20e9)


def test_flicker_fit_known():
    frequencies = np.logspace(3, 10, 71)
    densities = 5e-21 + 2e-16 / frequencies
    floor, coefficient = pn.flicker_fit(frequencies, densities, 1e6)
    assert floor == pytest.approx(5e-21, rel=1e-6, abs=0)
    assert coefficient == pytest.approx(2e-16, rel=1e-6, abs=0)
    # 2e-16 / 8e-23 = 2.5 MHz
    assert pn.flicker_corner(coefficient, 8e-23) == pytest.approx(2.5e6, rel=1e-6, abs=0)


def test_flicker_fit_rising_density_refused():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(measure.NoFigure):
        pn.flicker_fit(frequencies, 1e-30 * frequencies ** 2, 1e6)


# -----------------------------------------------------------------------------
# Phase noise in dBc/Hz
# -----------------------------------------------------------------------------
def test_white_phase_noise_by_hand():
    # i_n^2 = 1e-22 A^2/Hz (10 pA/rtHz), Gamma_rms = 0.5, q_max = 1 pC, 1 MHz:
    # L = 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1e6)^2)
    #   = 2.5e-23 / (2e-24 * 3.9478e13) = 2.5e-23 / 7.8957e-11 = 3.1663e-13
    # 10 log10(3.1663e-13) = -124.994 dBc/Hz
    ratio = pn.white_phase_noise(0.5, 1e-22, 1e-12, 1e6)
    assert pn.dbc(ratio) == pytest.approx(-124.994, abs=0.001)
    # a charge swing off by two moves it by 6.02 dB
    assert pn.dbc(pn.white_phase_noise(0.5, 1e-22, 2e-12, 1e6)) == pytest.approx(-131.015, abs=0.001)


def test_flicker_phase_noise_by_hand():
    # Gamma_dc = 0.1, K = 1e-16 A^2, q_max = 1 pC, 100 kHz:
    # L = 0.01 * (1e-16 / 1e5) / (2e-24 * (2 pi 1e5)^2) = 1e-23 / 7.8957e-13 = 1.2665e-11
    # 10 log10(1.2665e-11) = -108.974 dBc/Hz
    assert pn.dbc(pn.flicker_phase_noise(0.1, 1e-16, 1e-12, 1e5)) == pytest.approx(-108.974, abs=0.001)


def test_leeson_by_hand():
    # F = 2, P_sig = 100 uW, Q = 10, 900 MHz, 1 MHz, 300 K (26.85 C):
    # 2 F k T / P = 4 * 1.380649e-23 * 300 / 1e-4 = 1.65678e-16
    # (f0 / (2 Q df))^2 = 45^2 = 2025, so L = 1.65678e-16 * 2026 = 3.35663e-13
    # 10 log10(3.35663e-13) = -124.741 dBc/Hz
    assert pn.dbc(pn.leeson(2.0, 100e-6, 10.0, 900e6, 1e6, 26.85)) == pytest.approx(-124.741, abs=0.001)


def test_leeson_matches_sine_isf_for_a_bare_tank():
    # Tank noise alone (F = 1) through a sine ISF of one tank gives kT / (R C^2 V^2 dw^2),
    # as Leeson does far from the carrier.
    resistance, inductance, frequency, amplitude, temperature = 800.0, 18e-9, 860e6, 0.4, 27.0
    capacitance = pn.tank_capacitance(frequency, inductance)
    charge_swing = pn.tank_charge(capacitance, amplitude)
    density = pn.thermal_density(resistance, temperature)
    isf_estimate = pn.white_phase_noise(1 / math.sqrt(2), density, charge_swing, 1e6)
    leeson = pn.leeson(pn.noise_factor(density, resistance, temperature), pn.signal_power(amplitude, resistance),
                       pn.tank_q(resistance, inductance, frequency), frequency, 1e6, temperature)
    assert pn.dbc(isf_estimate) == pytest.approx(pn.dbc(leeson), abs=0.002)


def test_noise_factor_and_power():
    # 4kT/R at 300 K and 800 ohm is 2.0708e-23 A^2/Hz
    assert pn.thermal_density(800.0, 26.85) == pytest.approx(2.07097e-23, rel=1e-4, abs=0)
    assert pn.noise_factor(2 * 2.07097e-23, 800.0, 26.85) == pytest.approx(2.0, rel=1e-4, abs=0)
    assert pn.signal_power(0.4, 800.0) == pytest.approx(100e-6)
    assert pn.tank_q(800.0, 18e-9, 860e6) == pytest.approx(8.2249, rel=1e-4, abs=0)


def test_dbc_refuses_non_positive():
    with pytest.raises(measure.MeasureError):
        pn.dbc(0.0)
    with pytest.raises(measure.MeasureError):
        pn.dbc(-1e-12)
