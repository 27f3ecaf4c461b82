# =============================================================================
# phase_noise.py  ISF, noise densities and phase-noise estimates
# =============================================================================

import math
from pathlib import Path

import numpy as np

from gumtank import measure

BOLTZMANN = 1.380649e-23    # J/K
KELVIN    = 273.15

# -----------------------------------------------------------------------------
# Validity limits
# -----------------------------------------------------------------------------
MAX_EDGE_GAP     = 1.5      # periods without a crossing inside a fit window
MIN_WINDOW_EDGES = 6        # crossings of each kind in each fit window
MAX_RESIDUAL     = 1e-12    # s, rms of the crossing fit around one injection
MAX_STEP         = 0.25     # of a period, beyond which the cycle count is ambiguous
MIN_DENSITY_ROWS = 10


class DensityError(measure.MeasureError):
    """A noise density file that can't be read whole."""


def _trapezoid(values, points):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


# -----------------------------------------------------------------------------
# Tank
# -----------------------------------------------------------------------------
def tank_capacitance(frequency, inductance):
    """C = 1 / (w0^2 L), the capacitance that resonates the coil at the oscillation frequency."""
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def tank_charge(capacitance, amplitude):
    """q_max = C V_peak, the charge swing that normalises the ISF."""
    return capacitance * amplitude


def tank_q(resistance, inductance, frequency):
    """Q = R_p / (w0 L)."""
    return resistance / (2 * math.pi * frequency * inductance)


def signal_power(amplitude, resistance):
    """P_sig = V_peak^2 / (2 R_p), the power the tank dissipates."""
    return amplitude ** 2 / (2 * resistance)


def thermal_density(resistance, temperature):
    """4 k T / R in A^2/Hz, the noise current of a resistor."""
    return 4 * BOLTZMANN * (temperature + KELVIN) / resistance


def noise_factor(density, resistance, temperature):
    """F = i_n^2 / (4 k T / R_p), all noise driving the tank over that of its own loss."""
    return density / thermal_density(resistance, temperature)


# -----------------------------------------------------------------------------
# Injected charge
# -----------------------------------------------------------------------------
def pulse_charge(time, current):
    """q = integral of i dt, trapezoidal over the simulator's own time points."""
    time, (current,) = measure._arrays(time, current)
    if len(time) < 2:
        raise measure.MeasureError("a pulse needs two samples")
    return _trapezoid(current, time)


def pulse_centre(time, current):
    """Charge-weighted time of a pulse, integral of t i dt over integral of i dt."""
    time, (current,) = measure._arrays(time, current)
    charge = pulse_charge(time, current)
    if charge == 0:
        raise measure.MeasureError("pulse carries no charge")
    return _trapezoid(time * current, time) / charge


def pulses(time, current, threshold):
    """(start, end) index pairs of the spans where |current| exceeds threshold, one sample either side."""
    time, (current,) = measure._arrays(time, current)
    above = np.abs(current) > threshold
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if above[0] or above[-1]:
        raise measure.NoFigure("an injection pulse runs into the end of the record")
    return [(int(first), int(last) + 2) for first, last in zip(edges[0::2], edges[1::2])]


# -----------------------------------------------------------------------------
# Settled oscillation
# -----------------------------------------------------------------------------
def settled_tank(time, i_plus, i_minus, q_plus, q_minus, end, window):
    """Both tank amplitudes (V) and the frequency (Hz) over the window that ends at end.

    Amplitudes still moving, too small or missing edges give no figure.
    """
    time, signals = measure._arrays(time, i_plus, i_minus, q_plus, q_minus)
    upto = time <= end
    time, (i_plus, i_minus, q_plus, q_minus) = time[upto], [signal[upto] for signal in signals]
    amplitude_i = measure.settled_amplitude(time, i_plus, i_minus, window)
    amplitude_q = measure.settled_amplitude(time, q_plus, q_minus, window)
    return amplitude_i, amplitude_q, measure.frequency(time, i_plus, i_minus, window) * 1e6


# -----------------------------------------------------------------------------
# Phase shift of one injection
# -----------------------------------------------------------------------------
def zero_crossings(time, positive, negative):
    """Rising and falling zero crossings of a differential tank."""
    time, (positive, negative) = measure._arrays(time, positive, negative)
    difference = positive - negative
    return measure.rising_edges(time, difference, 0.0), measure.rising_edges(time, -difference, 0.0)


def _window_edges(crossings, start, end, period_hint):
    inside = crossings[(crossings > start) & (crossings < end)]
    if len(inside) < MIN_WINDOW_EDGES:
        raise measure.MissingEdges(f"{len(inside)} crossings from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    gaps = np.diff(np.concatenate(([start], inside, [end])))
    if gaps.max() > MAX_EDGE_GAP * period_hint:
        raise measure.MissingEdges(f"no crossing for {gaps.max() * 1e9:.2f} ns between "
                                   f"{start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return inside


def crossing_step(families, injection, guard, settle, window):
    """Shift of the zero crossings across one injection, from one straight-line fit.

    Each family holds one kind of crossing (I rising, I falling, Q rising,
    Q falling), one a cycle. The crossings from window before the injection
    (less guard) and from window after it (once settle has passed) are fitted
    as t = a_family + n T + step, where step applies after the injection
    only. The step is positive when the crossings come later. The reference
    is the first family's crossing at n = 0 before the injection, the last
    one before it.
    """
    first = np.asarray(families[0], dtype=float)
    before = first[(first > injection - guard - window) & (first < injection - guard)]
    if len(before) < MIN_WINDOW_EDGES:
        raise measure.MissingEdges(f"{len(before)} crossings in the window before {injection * 1e9:.1f} ns")
    hint = float(np.median(np.diff(before)))

    rows = []
    for kind, crossings in enumerate(families):
        crossings = np.asarray(crossings, dtype=float)
        early = _window_edges(crossings, injection - guard - window, injection - guard, hint)
        late = _window_edges(crossings, injection + settle, injection + settle + window, hint)
        anchor = early[-1]
        for edge, after in [(edge, 0.0) for edge in early] + [(edge, 1.0) for edge in late]:
            rows.append((kind, round((edge - anchor) / hint), edge, after))
    rows = np.array(rows)
    kinds = rows[:, 0].astype(int)
    columns = [(kinds == kind).astype(float) for kind in range(len(families))] + [rows[:, 1], rows[:, 3]]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, rows[:, 2], rcond=None)
    if rank < matrix.shape[1]:
        raise measure.NoFigure(f"crossing fit around {injection * 1e9:.1f} ns is degenerate")
    residual = float(np.sqrt(np.mean((rows[:, 2] - matrix @ solution) ** 2)))

    period, step = float(solution[-2]), float(solution[-1])
    if residual > MAX_RESIDUAL:
        raise measure.NoFigure(f"crossings around {injection * 1e9:.1f} ns stray by {residual * 1e12:.2f} ps rms "
                               f"from a steady period (limit {MAX_RESIDUAL * 1e12:.1f} ps)")
    if abs(step) > MAX_STEP * period:
        raise measure.NoFigure(f"crossings move by {step * 1e12:.1f} ps at {injection * 1e9:.1f} ns, "
                               "too far for a linear phase response")
    return {"step": step, "period": period, "reference": float(solution[0]), "residual": residual}


def phase_shift(step, period):
    """d(phi) = -2 pi dt / T in rad; crossings that come earlier are a phase advance."""
    return -2 * math.pi * step / period


def injection_phase(injection, reference, period):
    """Phase in rad of an injection after the I tank's rising zero crossing."""
    return 2 * math.pi * (((injection - reference) / period) % 1.0)


# -----------------------------------------------------------------------------
# Impulse-sensitivity function
# -----------------------------------------------------------------------------
def isf(shift, charge, charge_swing):
    """Gamma = d(phi) q_max / dq."""
    if charge == 0:
        raise measure.MeasureError("injection of zero charge")
    return shift * charge_swing / charge


def _cycle_weights(phases):
    """Periodic trapezoid weights of samples at the given phases, summing to one."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    if len(phases) < 3:
        raise measure.MeasureError(f"{len(phases)} ISF points, at least three needed")
    order = np.argsort(phases)
    ordered = phases[order]
    if np.any(np.diff(ordered) <= 0):
        raise measure.MeasureError("two ISF points at one phase")
    previous = np.roll(ordered, 1)
    following = np.roll(ordered, -1)
    span = np.mod(following - previous, 2 * math.pi)
    weights = np.empty(len(phases))
    weights[order] = span / (4 * math.pi)
    return weights


def largest_phase_gap(phases):
    """Widest gap in rad between neighbouring injection phases around the cycle."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * math.pi))
    return float(np.max(np.diff(np.concatenate((ordered, [ordered[0] + 2 * math.pi])))))


def isf_rms(phases, values):
    """Gamma_rms = sqrt(1/2pi integral of Gamma^2 dx)."""
    values = np.asarray(measure._finite(values, "ISF values"))
    return float(np.sqrt(np.sum(_cycle_weights(phases) * values ** 2)))


def isf_dc(phases, values):
    """Gamma_dc = 1/2pi integral of Gamma dx."""
    values = np.asarray(measure._finite(values, "ISF values"))
    return float(np.sum(_cycle_weights(phases) * values))


def isf_fundamental(phases, values):
    """Amplitude and phase in rad of the ISF's first harmonic, Gamma_1 cos(x - theta)."""
    values = np.asarray(measure._finite(values, "ISF values"))
    phases = np.asarray(phases, dtype=float)
    weights = _cycle_weights(phases)
    cosine = 2 * np.sum(weights * values * np.cos(phases))
    sine = 2 * np.sum(weights * values * np.sin(phases))
    return float(math.hypot(cosine, sine)), float(math.atan2(sine, cosine))


# -----------------------------------------------------------------------------
# Noise densities
# -----------------------------------------------------------------------------
def read_density(path):
    """Frequencies and noise densities (A^2/Hz) from a wrdata file of onoise_spectrum (A/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise DensityError(f"{path}: header is not 'frequency onoise_spectrum'")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise DensityError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < MIN_DENSITY_ROWS:
        raise DensityError(f"{path}: {len(lines) - 1} rows of two columns, at least {MIN_DENSITY_ROWS} needed")
    frequency, spectrum = table.T
    if not (np.all(np.isfinite(table)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise DensityError(f"{path}: frequencies not positive and rising, or a value not finite")
    if not np.all(spectrum > 0):
        raise DensityError(f"{path}: a density of zero or below (was .noise run with KLU?)")
    return frequency, spectrum ** 2


def density_at(frequencies, densities, frequency):
    """A density interpolated on log-log axes."""
    frequencies, densities = np.asarray(frequencies, dtype=float), np.asarray(densities, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise measure.MeasureError(f"{frequency:.4g} Hz is outside the sweep "
                                   f"({frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz)")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(densities))))


def flicker_fit(frequencies, densities, highest):
    """Floor A and flicker coefficient K of S(f) = A + K / f, fitted up to highest.

    Each point is weighted by its own density, so that the floor and the
    low-frequency points count alike.
    """
    frequencies, densities = np.asarray(frequencies, dtype=float), np.asarray(densities, dtype=float)
    chosen = frequencies <= highest
    if np.count_nonzero(chosen) < 4:
        raise measure.MeasureError(f"{np.count_nonzero(chosen)} points up to {highest:.3g} Hz, four needed")
    frequency, density = frequencies[chosen], densities[chosen]
    matrix = np.array([1.0 / density, 1.0 / (frequency * density)]).T
    (floor, coefficient), *_ = np.linalg.lstsq(matrix, np.ones(len(density)), rcond=None)
    if not (floor > 0 and coefficient >= 0):
        raise measure.NoFigure(f"density does not fall as A + K/f (A {floor:.3g}, K {coefficient:.3g})")
    return float(floor), float(coefficient)


def flicker_corner(coefficient, white):
    """f_1/f = K / i_n^2: where the flicker density meets the white density at the carrier."""
    return coefficient / white


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------
def white_phase_noise(gamma_rms, density, charge_swing, offset):
    """L = Gamma_rms^2 i_n^2 / (2 q_max^2 dw^2), as a ratio per Hz."""
    return gamma_rms ** 2 * density / (2 * charge_swing ** 2 * (2 * math.pi * offset) ** 2)


def flicker_phase_noise(gamma_dc, coefficient, charge_swing, offset):
    """L = Gamma_dc^2 (K / df) / (2 q_max^2 dw^2), the 1/f noise up-converted through the ISF's DC value."""
    return gamma_dc ** 2 * (coefficient / offset) / (2 * charge_swing ** 2 * (2 * math.pi * offset) ** 2)


def leeson(factor, power, quality, frequency, offset, temperature):
    """L = 2 F k T / P_sig (1 + (f0 / (2 Q df))^2), as a ratio per Hz."""
    return (2 * factor * BOLTZMANN * (temperature + KELVIN) / power
            * (1 + (frequency / (2 * quality * offset)) ** 2))


def dbc(ratio):
    """10 log10 of a phase-noise ratio, in dBc/Hz."""
    if not ratio > 0:
        raise measure.MeasureError(f"phase noise ratio {ratio} is not positive")
    return 10 * math.log10(ratio)


def linearity(single, double):
    """ISF read with a doubled charge over that read with the single one; one when the shift is linear."""
    if single == 0:
        raise measure.MeasureError("ISF of zero at the single charge")
    return double / single
