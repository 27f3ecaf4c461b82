# =============================================================================
# measure.py  Figures from whole-QVCO bench waveforms
# =============================================================================

import math

import numpy as np

# -----------------------------------------------------------------------------
# Validity limits
# -----------------------------------------------------------------------------
WINDOW            = 200e-9   # s, settled window at the end of a record
READ_WINDOW       = 100e-9   # s, end of a settled record that the quadrature figures read
MIN_AMPLITUDE     = 0.100    # V, differential peak
MAX_DRIFT         = 0.02     # of the amplitude, over the window
DRIFT_CYCLES      = 3        # cycle peaks averaged at each end of the window
MIN_CYCLES        = 8
MIN_SAMPLES_CYCLE = 10
MAX_EDGE_GAP      = 1.5      # periods without a rising edge
MAX_PERIOD_SPREAD = 1e-3     # between LO outputs
MAX_SPACING_DRIFT = 1.0      # deg, first third of the window against the last
START_FRACTION    = 0.9
COVER_LOW         = 840.0    # MHz
COVER_HIGH        = 940.0    # MHz
MAX_TANK_SPREAD   = 1e-3     # Q frequency against I
MAX_SENSE_ERROR   = 45.0     # deg, tank phase error of a read point
SETTLE_AVERAGE    = 10e-9    # s, each mean of a settling fit
SETTLE_FLOOR      = 1e-4     # of the value, below which a settling fit is flat
SETTLE_RATIO      = 0.9      # largest step ratio of a settling fit that counts as decay


class MeasureError(Exception):
    """A figure that can't be given."""


class NoFigure(MeasureError):
    """The waveform does not support the measurement."""


class UnsettledAmplitude(NoFigure):
    """No settled oscillation at the end of the record."""


class MissingEdges(NoFigure):
    """Too few, or irregular, rising edges."""


class SupplySignError(MeasureError):
    """Supply current drawn with the wrong sign."""


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def _arrays(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    for signal in signals:
        if signal.shape != time.shape:
            raise MeasureError(f"signal of {signal.shape} points against {time.shape} time points")
    return time, signals


def _tail(time, window):
    """Index slice and start time of the last window of a record."""
    start = time[-1] - window
    if start < time[0]:
        span = time[-1] - time[0]
        raise NoFigure(f"record of {span * 1e9:.1f} ns is shorter than the {window * 1e9:.0f} ns window")
    return slice(int(np.searchsorted(time, start)), None), start


def _vertex(time, signal, index, sign):
    """Peak of the parabola through a sample extreme and its neighbours."""
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    left = time[index - 1] - time[index]
    right = time[index + 1] - time[index]
    rise_left = signal[index - 1] - signal[index]
    rise_right = signal[index + 1] - signal[index]
    curvature = (rise_left * right - rise_right * left) / (left * right * (left - right))
    slope = (rise_left - curvature * left * left) / left
    if sign * curvature >= 0:
        return signal[index]
    offset = -slope / (2 * curvature)
    if not left <= offset <= right:
        return signal[index]
    return signal[index] - slope * slope / (4 * curvature)


def _cycle_peaks(time, signal):
    """Half peak-to-peak of each whole cycle between rising zero crossings.

    Each cycle is stamped with the time of its later extreme.
    """
    crossings = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    stamps, peaks = [], []
    for first, last in zip(crossings[:-1], crossings[1:]):
        cycle = signal[first:last]
        top = first + int(np.argmax(cycle))
        bottom = first + int(np.argmin(cycle))
        high = _vertex(time, signal, top, +1)
        low = _vertex(time, signal, bottom, -1)
        stamps.append(time[max(top, bottom)])
        peaks.append((high - low) / 2)
    return np.array(stamps), np.array(peaks)


def _check_toggling(name, edges, start, end, period):
    gaps = np.diff(np.concatenate(([start], edges, [end])))
    if gaps.max() > MAX_EDGE_GAP * period:
        where = start + np.cumsum(gaps)[int(np.argmax(gaps))] - gaps.max()
        raise MissingEdges(f"{name} has no rising edge for {gaps.max() * 1e9:.2f} ns after {where * 1e9:.1f} ns")


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------
def rising_edges(time, signal, level):
    """Times at which a signal rises through a level, linearly interpolated."""
    time, (signal,) = _arrays(time, signal)
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def frequency(time, positive, negative, window=WINDOW):
    """Frequency in MHz from the differential rising edges in the last window."""
    time, (positive, negative) = _arrays(time, positive, negative)
    part, start = _tail(time, window)
    edges = rising_edges(time[part], (positive - negative)[part], 0.0)
    if len(edges) < MIN_CYCLES + 1:
        raise MissingEdges(f"{len(edges)} differential rising edges in the last {window * 1e9:.0f} ns")

    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    _check_toggling("differential", edges, start, time[-1], period)
    return 1e-6 / period


# -----------------------------------------------------------------------------
# Amplitude and start-up
# -----------------------------------------------------------------------------
def settled_amplitude(time, positive, negative, window=WINDOW):
    """Differential peak amplitude in volts over the last window."""
    time, (positive, negative) = _arrays(time, positive, negative)
    part, _ = _tail(time, window)
    stamps, peaks = _cycle_peaks(time[part], (positive - negative)[part])
    if len(peaks) < MIN_CYCLES:
        raise UnsettledAmplitude(f"{len(peaks)} whole cycles in the last {window * 1e9:.0f} ns")
    samples = len(time[part]) / (len(peaks) + 1)
    if samples < MIN_SAMPLES_CYCLE:
        raise UnsettledAmplitude(f"{samples:.1f} samples a cycle, at least {MIN_SAMPLES_CYCLE} needed")

    amplitude = float(peaks.mean())
    if amplitude < MIN_AMPLITUDE:
        raise UnsettledAmplitude(f"amplitude {amplitude * 1e3:.1f} mV is below {MIN_AMPLITUDE * 1e3:.0f} mV")

    drift = (peaks[-DRIFT_CYCLES:].mean() - peaks[:DRIFT_CYCLES].mean()) / amplitude
    if abs(drift) > MAX_DRIFT:
        raise UnsettledAmplitude(f"amplitude still moving by {drift * 100:+.1f}% over the last {window * 1e9:.0f} ns")
    return amplitude


def startup_time(time, positive, negative, enable_time, window=WINDOW):
    """Time in ns from the enable edge to 90% of the settled amplitude."""
    time, (positive, negative) = _arrays(time, positive, negative)
    settled = settled_amplitude(time, positive, negative, window)
    _, start = _tail(time, window)
    if not time[0] <= enable_time < start:
        raise NoFigure(f"enable edge at {enable_time * 1e9:.1f} ns is not before the settled window")

    after = time >= enable_time
    stamps, peaks = _cycle_peaks(time[after], (positive - negative)[after])
    reached = np.flatnonzero(peaks >= START_FRACTION * settled)
    if len(reached) == 0:
        raise NoFigure(f"envelope never reaches {START_FRACTION:.0%} of {settled * 1e3:.1f} mV")
    return float(stamps[reached[0]] - enable_time) * 1e9


# -----------------------------------------------------------------------------
# Quadrature
# -----------------------------------------------------------------------------
def edge_spacing_errors(time, i_plus, q_plus, i_minus, q_minus, level, window=WINDOW):
    """Signed errors in degrees of the Q+, I- and Q- edges after each I+ edge.

    Each delay from an I+ rising edge to the next Q+, I- and Q- rising edge
    is taken against 90, 180 and 270 degrees of the mean I+ period and
    averaged over the window. Q leading I reads +180, 0 and -180.
    """
    time, signals = _arrays(time, i_plus, q_plus, i_minus, q_minus)
    part, start = _tail(time, window)
    names = ("I+", "Q+", "I-", "Q-")
    edges = {name: rising_edges(time[part], signal[part], level) for name, signal in zip(names, signals)}

    # every output toggles at one rate
    for name in names:
        if len(edges[name]) < MIN_CYCLES + 1:
            raise MissingEdges(f"{name} has {len(edges[name])} rising edges in the last {window * 1e9:.0f} ns")
    reference = edges["I+"]
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    for name in names:
        own = (edges[name][-1] - edges[name][0]) / (len(edges[name]) - 1)
        if abs(own / period - 1) > MAX_PERIOD_SPREAD:
            raise MissingEdges(f"{name} period {own * 1e12:.1f} ps against {period * 1e12:.1f} ps on I+")
        _check_toggling(name, edges[name], start, time[-1], period)

    # next edge after each I+ edge
    following = {name: np.searchsorted(edges[name], reference, side="right") for name in names[1:]}
    usable = np.all([following[name] < len(edges[name]) for name in names[1:]], axis=0)
    if np.count_nonzero(usable) < MIN_CYCLES:
        raise MissingEdges(f"{np.count_nonzero(usable)} I+ edges with a following edge on every output")

    # Outputs can share a mean period and still slip against each other, so
    # the spacing must hold still across the window as well.
    errors = []
    for step, name in enumerate(names[1:], start=1):
        delay = edges[name][following[name][usable]] - reference[usable]
        spacing = delay / period * 360.0 - 90.0 * step
        third = len(spacing) // 3
        drift = spacing[-third:].mean() - spacing[:third].mean()
        if abs(drift) > MAX_SPACING_DRIFT:
            raise MissingEdges(f"{name} spacing moves by {drift:+.2f} deg across the window")
        errors.append(float(spacing.mean()))
    return np.array(errors)


def phase_error(time, i_plus, q_plus, i_minus, q_minus, level, window=WINDOW):
    """Largest magnitude in degrees of the three averaged edge spacing errors."""
    errors = edge_spacing_errors(time, i_plus, q_plus, i_minus, q_minus, level, window)
    return float(np.max(np.abs(errors)))


# -----------------------------------------------------------------------------
# LO swing and supply power
# -----------------------------------------------------------------------------
def swing(time, signal, vdd, window=WINDOW):
    """Peak-to-peak swing of one output in percent of the supply."""
    time, (signal,) = _arrays(time, signal)
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    part, _ = _tail(time, window)
    return float(np.ptp(signal[part])) / vdd * 100.0


def lo_swing(time, outputs, vdd, window=WINDOW):
    """Smallest swing in percent of the supply over the LO outputs."""
    if isinstance(outputs, dict):
        outputs = list(outputs.values())
    if len(outputs) == 0:
        raise MeasureError("no LO outputs given")
    return min(swing(time, signal, vdd, window) for signal in outputs)


def mean_current(time, current, period, window=WINDOW):
    """Mean current in A over the whole periods that end the record, of either sign."""
    time, (current,) = _arrays(time, current)
    if not period > 0:
        raise MeasureError(f"period of {period} s")

    # span a whole number of periods
    cycles = math.floor(window / period * (1 + 1e-9))
    if cycles < 1:
        raise NoFigure(f"window of {window * 1e9:.0f} ns holds no whole period")
    end = time[-1]
    start = end - cycles * period
    if start < time[0]:
        raise NoFigure(f"record is shorter than {cycles} periods")

    # trapezoidal mean
    inside = time > start
    span_time = np.concatenate(([start], time[inside]))
    span_current = np.concatenate(([np.interp(start, time, current)], current[inside]))
    charge = np.sum(0.5 * (span_current[1:] + span_current[:-1]) * np.diff(span_time))
    return float(charge / (end - start))


def supply_power(time, current, vdd, period, window=WINDOW):
    """Mean supply power in mW over the whole periods that end the record.

    The current is the one drawn from the supply, so it must be positive.
    """
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    mean = mean_current(time, current, period, window)
    if mean <= 0:
        raise SupplySignError(f"mean supply current {mean * 1e6:.2f} uA is not positive (swapped sign?)")
    return float(vdd * mean) * 1e3


# -----------------------------------------------------------------------------
# Tuning cover
# -----------------------------------------------------------------------------
def _band_pairs(bands):
    """Each band's two fine-range end frequencies as floats, all finite."""
    pairs = []
    for band in bands:
        first, second = (float(value) for value in band)
        if not (math.isfinite(first) and math.isfinite(second)):
            raise MeasureError(f"band range {band} is not finite")
        pairs.append((first, second))
    if not pairs:
        raise MeasureError("no band ranges given")
    return pairs


def cover_margin(bands, low=COVER_LOW, high=COVER_HIGH):
    """Margin in MHz by which every frequency from low to high is inside a band.

    Each band is a pair of fine-range end frequencies in MHz, in either order.
    Where every frequency is covered, the margin is the smallest over the
    span of the depth inside the best band. Otherwise it is minus the widest
    uncovered stretch, a shortfall at either end included.
    """
    ranges = [(min(first, second), max(first, second)) for first, second in _band_pairs(bands)]

    # uncovered stretches
    gaps = []
    reach = low
    for bottom, top in sorted(ranges):
        if reach >= high:
            break
        if bottom > reach:
            gaps.append(min(bottom, high) - reach)
        reach = max(reach, top)
    if reach < high:
        gaps.append(high - reach)
    if gaps:
        return -max(gaps)

    # depth is piecewise linear, with its corners at midpoints of band ends
    points = [low, high]
    points += [(bottom + top) / 2 for bottom, _ in ranges for _, top in ranges]
    points = [point for point in points if low <= point <= high]
    depth = [max(min(point - bottom, top - point) for bottom, top in ranges) for point in points]
    return float(min(depth))


def tuning_fall(bands):
    """Smallest drop in MHz from the low-VTUNE end to the high-VTUNE end of a band.

    Each band is a pair (frequency at the lowest VTUNE, frequency at the
    highest). A band that tunes the wrong way reads negative.
    """
    return float(min(at_low - at_high for at_low, at_high in _band_pairs(bands)))


# -----------------------------------------------------------------------------
# Tuning read points
# -----------------------------------------------------------------------------
def cycle_amplitudes(time, positive, negative):
    """Differential peak of every whole cycle, stamped at its later extreme."""
    time, (positive, negative) = _arrays(time, positive, negative)
    return _cycle_peaks(time, positive - negative)


def cycle_frequencies(time, positive, negative):
    """Frequency in MHz of every cycle between differential rising edges, stamped at its end."""
    time, (positive, negative) = _arrays(time, positive, negative)
    edges = rising_edges(time, positive - negative, 0.0)
    return edges[1:], 1e-6 / np.diff(edges)


def _integral_at(time, signal, points):
    """Trapezoidal integral of a signal from the record's start to each point."""
    running = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    offset = points - time[index]
    level = np.interp(points, time, signal)
    return running[index] + 0.5 * offset * (signal[index] + level)


def window_mean(time, signal, start, end):
    """Time-weighted mean of a signal from start to end, as a meter reads it."""
    time, (signal,) = _arrays(time, signal)
    if not time[0] <= start < end <= time[-1]:
        raise NoFigure(f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns is outside the record "
                       f"({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    first, last = _integral_at(time, signal, np.array([start, end]))
    mean = float((last - first) / (end - start))
    if not math.isfinite(mean):
        raise MeasureError(f"mean over {start * 1e9:.1f} to {end * 1e9:.1f} ns is not finite")
    return mean


def cycle_means(time, signal, positive, negative):
    """Mean of a signal over every cycle of a differential tank, stamped at the cycle's end.

    A detector output ripples at the tank frequency, so it is averaged a
    cycle at a time before it is judged for settling.
    """
    time, (signal, positive, negative) = _arrays(time, signal, positive, negative)
    if not np.all(np.isfinite(signal)):
        raise MeasureError("signal is not finite")
    edges = rising_edges(time, positive - negative, 0.0)
    running = _integral_at(time, signal, edges)
    return edges[1:], np.diff(running) / np.diff(edges)


def settled_value(stamps, values, end, spacing, average=SETTLE_AVERAGE, floor=SETTLE_FLOOR):
    """Final value and time constant of a series approaching it, seen up to end.

    Three means over average, ending at end - 2*spacing, end - spacing and
    end, are extrapolated as an exponential (Aitken's delta-squared). Where
    they move by less than floor, a fraction of the last mean, the series is
    flat and the last mean is final with a time constant of zero. Where they
    do not close in geometrically by SETTLE_RATIO a spacing at least (a ramp,
    growth, ringing or a decay too slow to see), the last mean is returned
    with no time constant (nan).
    """
    stamps, (values,) = _arrays(stamps, values)
    if not (spacing > 0 and average > 0):
        raise MeasureError(f"spacing of {spacing} s, average over {average} s")
    if not np.all(np.isfinite(values)):
        raise MeasureError("settling series is not finite")
    means = []
    for last in (end - 2 * spacing, end - spacing, end):
        inside = values[(stamps > last - average) & (stamps <= last)]
        if len(inside) == 0:
            raise NoFigure(f"no values from {(last - average) * 1e9:.1f} to {last * 1e9:.1f} ns")
        means.append(float(inside.mean()))
    first, middle, final = means
    before, after = middle - first, final - middle
    if max(abs(before), abs(after)) <= floor * abs(final):
        return final, 0.0
    ratio = after / before if before else math.inf
    if not 0 < ratio <= SETTLE_RATIO:
        return final, math.nan
    return final + after * ratio / (1 - ratio), -spacing / math.log(ratio)


def settle_time(stamps, values, change, final, tolerance, tau=0.0):
    """Time in s from a change until the values stay within tolerance of final.

    The tolerance is a fraction of final. Where the last value is still
    outside, the time is extrapolated along the time constant tau, and is
    infinite without one.
    """
    stamps, (values,) = _arrays(stamps, values)
    if not tolerance > 0:
        raise MeasureError(f"settling tolerance of {tolerance}")
    if not (np.all(np.isfinite(values)) and math.isfinite(final)):
        raise MeasureError("settling series or final value is not finite")
    after = stamps > change
    if not np.any(after):
        raise NoFigure(f"no values after the change at {change * 1e9:.1f} ns")
    band = tolerance * abs(final)
    outside = np.flatnonzero(after & (np.abs(values - final) > band))
    if len(outside) == 0:
        return 0.0
    if outside[-1] < len(values) - 1:
        return float(stamps[outside[-1]] - change)
    if not tau > 0:
        return math.inf
    return float(stamps[-1] - change + tau * math.log(abs(values[-1] - final) / band))


def tank_phase_error(time, i_plus, i_minus, q_plus, q_minus, window=WINDOW):
    """Tank quadrature error in degrees from the differential tanks; Q leading reads 180."""
    time, (i_plus, i_minus, q_plus, q_minus) = _arrays(time, i_plus, i_minus, q_plus, q_minus)
    i_diff, q_diff = i_plus - i_minus, q_plus - q_minus
    return phase_error(time, i_diff, q_diff, -i_diff, -q_diff, 0.0, window)


def tank_reading(time, i_plus, i_minus, q_plus, q_minus, window=WINDOW):
    """Frequency, both tank amplitudes and the tank phase error over the last window.

    Both tanks must hold a settled amplitude, Q must run at the frequency of
    I, and Q must lag I: a tank phase error of MAX_SENSE_ERROR or more, a
    flipped sense reading 180 degrees, gives no figure.
    """
    amplitude_i = settled_amplitude(time, i_plus, i_minus, window)
    amplitude_q = settled_amplitude(time, q_plus, q_minus, window)
    frequency_i = frequency(time, i_plus, i_minus, window)
    frequency_q = frequency(time, q_plus, q_minus, window)
    if abs(frequency_q / frequency_i - 1) > MAX_TANK_SPREAD:
        raise NoFigure(f"Q tank at {frequency_q:.3f} MHz against {frequency_i:.3f} MHz on I")
    error = tank_phase_error(time, i_plus, i_minus, q_plus, q_minus, window)
    if error >= MAX_SENSE_ERROR:
        raise NoFigure(f"tank phase error {error:.1f} deg (Q not lagging I), limit {MAX_SENSE_ERROR:.0f} deg")
    return {"freq_mhz": frequency_i, "amp_i": amplitude_i, "amp_q": amplitude_q, "tank_deg": error}


def _finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(f"no {what} given")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what} {values} are not all finite")
    return values


def detector_error(reading, peak):
    """Signed error in percent of an AMP reading against the differential tank peak."""
    reading, peak = _finite([reading, peak], "detector values")
    if not peak > 0:
        raise MeasureError(f"tank peak of {peak} V")
    return (reading - peak) / peak * 100.0


def largest_magnitude(values):
    """Largest magnitude of a set of signed figures."""
    return max(abs(value) for value in _finite(values, "figures"))


def amplitude_spread(amplitudes):
    """Largest over smallest of a set of tank amplitudes."""
    amplitudes = _finite(amplitudes, "amplitudes")
    if not min(amplitudes) > 0:
        raise MeasureError(f"amplitude of {min(amplitudes)} V")
    return max(amplitudes) / min(amplitudes)


def fine_range_ratios(bands):
    """Each band's fine range over the larger band step next to it.

    Bands are in code order, each a pair (frequency at the lowest VTUNE,
    frequency at the highest) in MHz. A band step is the fall in frequency
    from a band to the next code at one VTUNE end, taken at both ends and
    to both neighbours. A band that tunes the wrong way reads negative; a
    step that does not fall gives no figure.
    """
    bands = list(bands)
    for code, band in enumerate(bands):
        if len(band) != 2:
            raise MeasureError(f"band {code} has {len(band)} frequencies, two needed")
    pairs = _band_pairs(bands)
    if len(pairs) < 2:
        raise MeasureError(f"{len(pairs)} band given, a step needs two")
    steps = []
    for code in range(len(pairs) - 1):
        step = max(pairs[code][end] - pairs[code + 1][end] for end in (0, 1))
        low = min(pairs[code][end] - pairs[code + 1][end] for end in (0, 1))
        if not low > 0:
            raise MeasureError(f"band {code + 1} is not below band {code} at both VTUNE ends ({low:+.3f} MHz)")
        steps.append(step)
    ratios = []
    for code, (at_low, at_high) in enumerate(pairs):
        nearby = steps[max(code - 1, 0):code + 1]
        ratios.append((at_low - at_high) / max(nearby))
    return ratios


def fine_range_lsb(bands):
    """Smallest fine range over the band step next to it, in steps, over every band."""
    return float(min(fine_range_ratios(bands)))
