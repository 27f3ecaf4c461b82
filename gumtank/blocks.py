# =============================================================================
# blocks.py  Figures of the block benches
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from gumtank import cli
from gumtank.measure import MeasureError, NoFigure, SupplySignError, rising_edges, window_mean
from gumtank.waves import MIN_POINTS, WaveformError, read_waves

DRIVE_FREQ       = 900e6    # Hz, tank drive of the band bank and varactor benches
CYCLE_SLACK      = 1e-6     # of a cycle, spare span taken as whole
MIN_CYCLE_POINTS = 20
SETTLE_BAND      = 0.01     # of the level's read


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------
def _arrays(scale, *signals):
    scale = np.asarray(scale, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    for signal in (scale, *signals):
        if signal.ndim != 1 or signal.shape != scale.shape:
            raise MeasureError(f"signal of {signal.shape} points against {scale.shape} scale points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal is not finite")
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError("scale is not strictly increasing")
    return scale, signals


def _finite(value, what):
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return float(value)


# -----------------------------------------------------------------------------
# Fundamental of a large-signal drive
# -----------------------------------------------------------------------------
def fundamental(time, signal, freq):
    """Complex amplitude P of a signal at freq, as signal = Re(P exp(j w t)).

    The projection is taken over the whole cycles that end the record,
    trapezoidal, with the start of the first cycle interpolated.
    """
    time, (signal,) = _arrays(time, signal)
    if not freq > 0:
        raise MeasureError(f"frequency of {freq} Hz")
    cycles = math.floor((time[-1] - time[0]) * freq + CYCLE_SLACK)
    if cycles < 1:
        raise NoFigure(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns holds no whole cycle at {freq / 1e6:.1f} MHz")
    start = time[-1] - cycles / freq
    inside = time > start
    if np.count_nonzero(inside) < MIN_CYCLE_POINTS * cycles:
        raise NoFigure(f"{np.count_nonzero(inside)} points over {cycles} cycles, "
                       f"at least {MIN_CYCLE_POINTS} a cycle needed")

    span = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    product = values * np.exp(-2j * np.pi * freq * span)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(span))
    return complex(2 * freq / cycles * integral)


def admittance(time, voltage, current, freq):
    """Admittance in S at freq from the fundamentals of the pin voltage and the current into it."""
    volts = fundamental(time, voltage, freq)
    amps = fundamental(time, current, freq)
    scale = float(np.max(np.abs(np.asarray(voltage, dtype=float))))
    if not abs(volts) > 1e-6 * scale:
        raise NoFigure(f"no voltage at {freq / 1e6:.1f} MHz to divide by")
    return amps / volts


def cycle_admittances(time, voltage, current, freq):
    """Admittance over each whole cycle that ends the record, earliest first.

    Each cycle is projected on its own, so a value that still moves
    during the read shows as a spread between the cycles.
    """
    time, (voltage, current) = _arrays(time, voltage, current)
    if not freq > 0:
        raise MeasureError(f"frequency of {freq} Hz")
    period = 1 / freq
    cycles = math.floor((time[-1] - time[0]) * freq + CYCLE_SLACK)
    if cycles < 2:
        raise NoFigure(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns holds fewer than two whole cycles")
    values = []
    for count in range(cycles, 0, -1):
        end = time[-1] - (count - 1) * period
        first = max(int(np.searchsorted(time, end - period, side="right")) - 1, 0)
        last = min(int(np.searchsorted(time, end, side="left")), len(time) - 1)
        part = slice(first, last + 1)
        values.append(admittance(time[part], voltage[part], current[part], freq))
    return values


def spread_pct(values):
    """Largest less smallest of a set of positive values, in percent of their mean."""
    values = [_finite(value, "value") for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values given, a spread needs two")
    mean = float(np.mean(values))
    if not mean > 0:
        raise MeasureError(f"mean of {mean:.4g} is not positive")
    return (max(values) - min(values)) / mean * 100.0


def capacitance_ff(value, freq):
    """Capacitance in fF of an admittance at freq."""
    return _finite(value.imag / (2 * np.pi * freq) * 1e15, "capacitance")


def quality(value):
    """Susceptance over conductance of an admittance."""
    if value.real == 0:
        raise MeasureError("admittance has no conductance, so no Q")
    return _finite(value.imag / value.real, "Q")


def smallest_step(values):
    """Smallest rise from each value to the next; negative where the values fall."""
    values = [_finite(value, "value") for value in values]
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values given, a step needs two")
    return float(np.min(np.diff(values)))


def smallest(values):
    """Smallest of a set of figures."""
    values = [_finite(value, "value") for value in values]
    if not values:
        raise MeasureError("no values given")
    return min(values)


def band_steps(caps):
    """Average LSB, and the largest step error in LSB, of capacitances in code order."""
    caps = [_finite(cap, "capacitance") for cap in caps]
    if len(caps) < 3:
        raise MeasureError(f"{len(caps)} codes given, steps need three")
    lsb = (caps[-1] - caps[0]) / (len(caps) - 1)
    if not lsb > 0:
        raise MeasureError(f"average step of {lsb:.4g} does not rise with the code")
    errors = np.abs(np.diff(caps) / lsb - 1)
    return lsb, float(np.max(errors))


# -----------------------------------------------------------------------------
# Detector reads, ripple and settling
# -----------------------------------------------------------------------------
def _window(time, signal, start, end):
    """Samples inside start to end, with both ends interpolated."""
    time, (signal,) = _arrays(time, signal)
    if not time[0] <= start < end <= time[-1]:
        raise NoFigure(f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns is outside the record "
                       f"({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, signal)
    return np.concatenate(([start], time[inside], [end])), np.concatenate(([edges[0]], signal[inside], [edges[1]]))


def extremes(time, signal, start, end):
    """Largest and smallest value of a signal from start to end."""
    _, values = _window(time, signal, start, end)
    return float(np.max(values)), float(np.min(values))


def peak_to_peak(time, signal, start, end):
    """Largest less smallest value of a signal from start to end."""
    top, bottom = extremes(time, signal, start, end)
    return top - bottom


def error_pct(reading, level):
    """Signed error in percent of a reading against its level."""
    reading, level = _finite(reading, "reading"), _finite(level, "level")
    if not level > 0:
        raise MeasureError(f"level of {level}")
    return (reading / level - 1) * 100.0


def settle_time(time, signal, change, end, final, band=SETTLE_BAND):
    """Time in s from a change to the last sample outside band of final, before end.

    A signal that stays inside reads zero. One still outside at the last
    sample before end has not settled and gives no figure.
    """
    time, (signal,) = _arrays(time, signal)
    final = _finite(final, "final value")
    if not (band > 0 and final != 0):
        raise MeasureError(f"band of {band} about {final}")
    if not time[0] <= change < end <= time[-1]:
        raise NoFigure(f"level from {change * 1e9:.1f} to {end * 1e9:.1f} ns is outside the record")
    inside = np.flatnonzero((time > change) & (time < end))
    if len(inside) < 2:
        raise NoFigure(f"fewer than two samples from {change * 1e9:.1f} to {end * 1e9:.1f} ns")
    outside = inside[np.abs(signal[inside] - final) > band * abs(final)]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == inside[-1]:
        raise NoFigure(f"still outside {band:.0%} of {final:.4g} at {time[outside[-1]] * 1e9:.1f} ns, "
                       f"the end of the level")
    return float(time[outside[-1]] - change)


def supply_current(time, current, start, end):
    """Mean current drawn from the supply from start to end, which must be positive."""
    mean = window_mean(time, current, start, end)
    if not mean > 0:
        raise SupplySignError(f"mean supply current {mean * 1e6:.4g} uA is not positive (swapped sign?)")
    return mean


# -----------------------------------------------------------------------------
# Loop gain by double injection
# -----------------------------------------------------------------------------
def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"{tv.shape} voltage ratios against {ti.shape} current ratios")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("injection ratio is not finite")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("injection ratios sum to -2")
    return (tv * ti - 1) / denominator


def loop_margins(freq, gain):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees of a loop gain.

    The unity-gain point is the first fall through 0 dB, linear in
    frequency between points. The phase is continuous and taken from -270
    to 90 degrees at the lowest frequency, so a loop that is positive there
    reads a margin near or under zero.
    """
    freq, _ = _arrays(freq)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != freq.shape:
        raise MeasureError(f"{gain.shape} gains against {freq.shape} frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is not finite or is zero")
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * math.floor((phase[0] + 270.0) / 360.0)

    falls = np.flatnonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))
    if len(falls) == 0:
        raise NoFigure(f"loop gain never falls through 0 dB ({decibels.max():.2f} dB at most)")
    index = falls[0]
    fraction = decibels[index] / (decibels[index] - decibels[index + 1])
    unity = freq[index] + fraction * (freq[index + 1] - freq[index])
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(decibels[0]), float(unity), float(180.0 + phase_at)


# -----------------------------------------------------------------------------
# Buffer pair edges
# -----------------------------------------------------------------------------
def falling_edges(time, signal, level):
    """Times at which a signal falls through a level, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -level)


def _next(edges, after, what):
    later = edges[edges > after]
    if len(later) == 0:
        raise NoFigure(f"no {what} after {after * 1e9:.3f} ns")
    return float(later[0])


def pair_edges(time, inp, outp, outn, cm, half, start):
    """Edge times of one output cycle of a buffer pair.

    From the first input rise through cm after start (t_in), the I+ rise
    and fall, the I- rise and fall after the I+ rise, and the next I+ rise,
    all through half.
    """
    time, (inp, outp, outn) = _arrays(time, inp, outp, outn)
    edges = {"t_in": _next(rising_edges(time, inp, cm), start, "input rise")}
    p_rise = rising_edges(time, outp, half)
    edges["t_prise"] = _next(p_rise, edges["t_in"], "I+ rise")
    edges["t_pfall"] = _next(falling_edges(time, outp, half), edges["t_prise"], "I+ fall")
    edges["t_nrise"] = _next(rising_edges(time, outn, half), edges["t_prise"], "I- rise")
    edges["t_nfall"] = _next(falling_edges(time, outn, half), edges["t_nrise"], "I- fall")
    edges["t_pnext"] = _next(p_rise, edges["t_pfall"], "second I+ rise")
    return edges


def pair_timing(edges):
    """Delay, spacing and duty of one output cycle from its edge times.

    The spacing is the I- rise after the I+ rise less half a period, in
    degrees, so a late I- reads positive.
    """
    period = edges["t_pnext"] - edges["t_prise"]
    if not period > 0:
        raise MeasureError(f"I+ period of {period * 1e12:.1f} ps")
    return {
        "delay_ps":    (edges["t_prise"] - edges["t_in"]) * 1e12,
        "spacing_deg": ((edges["t_nrise"] - edges["t_prise"]) / period - 0.5) * 360.0,
        "duty_p_pct":  (edges["t_pfall"] - edges["t_prise"]) / period * 100.0,
        "duty_n_pct":  (edges["t_nfall"] - edges["t_nrise"]) / period * 100.0,
    }


def common_swing_pct(time, outputs, vdd, start, end):
    """Span in percent of the supply that every output covers from start to end."""
    if vdd <= 0:
        raise MeasureError(f"supply of {vdd} V")
    if len(outputs) == 0:
        raise MeasureError("no outputs given")
    windows = [_window(time, output, start, end)[1] for output in outputs]
    top = min(float(np.max(values)) for values in windows)
    bottom = max(float(np.min(values)) for values in windows)
    return (top - bottom) / vdd * 100.0


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
BAND_CODES = (0, 8, 15)
SWINGS_MV  = (300, 600)
TUNES_MV   = (200, 300, 400, 500, 600, 700, 800, 900, 1000)
LEVELS = {   # AMP read at the end of each drive level: (start, end) in s and level in V
    "200": (900e-9, 1100e-9, 0.2),
    "297": (700e-9, 900e-9, 0.297),
    "300": (20e-9, 500e-9, 0.3),
    "330": (500e-9, 700e-9, 0.33),
    "450": (1100e-9, 1300e-9, 0.45),
    "594": (1700e-9, 1900e-9, 0.594),
    "600": (1300e-9, 1500e-9, 0.6),
    "653": (1900e-9, 2100e-9, 0.6534),
    "660": (1500e-9, 1700e-9, 0.66),
}
READ         = 40e-9    # s, read at the end of each level
RIPPLE       = 2.2e-9   # s, two carrier periods at the end of a level
LOOP_TARGETS = ("200", "310", "660")
PAIR_WINDOW  = (150e-9, 250e-9)


def _large_signal(waves, name):
    value = admittance(waves["time"], waves[f"vdiff_{name}"], waves[f"ipin_{name}"], DRIVE_FREQ)
    return capacitance_ff(value, DRIVE_FREQ), quality(value)


def _read_drift(waves, name):
    """Spread in percent of the capacitance read cycle by cycle."""
    values = cycle_admittances(waves["time"], waves[f"vdiff_{name}"], waves[f"ipin_{name}"], DRIVE_FREQ)
    return spread_pct([capacitance_ff(value, DRIVE_FREQ) for value in values])


def _small_signal(small):
    """Capacitance in fF and Q of every point of an AC sweep at the drive frequency."""
    values = small["conductance"] + 1j * small["susceptance"]
    return [capacitance_ff(value, DRIVE_FREQ) for value in values], [quality(value) for value in values]


def band_bank(data, vdd, out):
    """Small-signal capacitance, Q and steps of every code, and the large-signal figures of codes 0, 8 and 15."""
    small = data["small"]
    if len(small["time"]) != 16 or not np.array_equal(small["time"], np.arange(16)):
        raise MeasureError(f"small-signal sweep holds codes {small['time'].tolist()}, 0 to 15 needed")
    caps, qs = _small_signal(small)
    for code, (cap, q) in enumerate(zip(caps, qs)):
        out(f"cap_ff_code{code}", cap)
        out(f"q_code{code}", q)

    # steps against the average LSB
    lsb, step_error = band_steps(caps)
    out("lsb_ff", lsb)
    out("step_error_lsb", step_error)
    out("step_7_8_ff", caps[8] - caps[7])
    out("step_7_8_error_lsb", (caps[8] - caps[7]) / lsb - 1)

    # worst Q with a switch on, and the loss of the bank with every bit off
    out("q_min_on", smallest(qs[1:]))
    if not small["conductance"][0] > 0:
        raise MeasureError(f"code 0 conductance of {small['conductance'][0]:.4g} S is not positive")
    out("rp_kohm_code0", 1 / small["conductance"][0] / 1e3)

    # large signal
    waves = data["waves"]
    for code in BAND_CODES:
        cap, q = _large_signal(waves, f"code{code}")
        out(f"cap_large_ff_code{code}", cap)
        out(f"q_large_code{code}", q)
        out(f"cap_large_shift_pct_code{code}", error_pct(cap, caps[code]))


def varactor(data, vdd, out):
    """Capacitance and Q against VTUNE, small signal and at 300 and 600 mV differential peak."""
    small = data["small"]
    tunes = np.round(small["time"] * 1e3)
    if not np.array_equal(tunes, np.arange(200, 1001, 50)):
        raise MeasureError(f"small-signal sweep holds VTUNE {small['time'].tolist()} V, 0.2 to 1.0 V in 50 mV needed")
    caps, qs = _small_signal(small)
    out("cap_ff_vtune_0v2", caps[0])
    out("cap_ff_vtune_0v6", caps[8])
    out("cap_ff_vtune_1v0", caps[16])
    out("cap_range_ff", caps[16] - caps[0])
    out("q_vtune_0v2", qs[0])
    out("q_vtune_0v6", qs[8])
    out("q_vtune_1v0", qs[16])
    out("q_min", smallest(qs))
    out("cap_step_min_ff", smallest_step(caps))

    waves = data["waves"]
    drifts = []
    for swing in SWINGS_MV:
        caps, qs, moves = [], [], []
        for tune in TUNES_MV:
            cap, q = _large_signal(waves, f"{swing}_{tune}")
            caps.append(cap)
            qs.append(q)
            moves.append(_read_drift(waves, f"{swing}_{tune}"))
        out(f"cap_{swing}mv_ff_vtune_0v2", caps[0])
        out(f"cap_{swing}mv_ff_vtune_0v6", caps[4])
        out(f"cap_{swing}mv_ff_vtune_1v0", caps[-1])
        out(f"cap_{swing}mv_range_ff", caps[-1] - caps[0])
        out(f"cap_{swing}mv_step_min_ff", smallest_step(caps))
        out(f"q_{swing}mv_min", smallest(qs))
        out(f"cap_{swing}mv_drift_pct", max(moves))
        drifts += moves

    # worst point of both swings
    out("cap_read_drift_pct", max(drifts))


def _load(load, suffix=""):
    """Capacitance in fF and resistance in kohm of a one-point AC admittance."""
    freq = load["time"][0]
    value = complex(load[f"conductance{suffix}"][0], load[f"susceptance{suffix}"][0])
    if not value.real > 0:
        raise MeasureError(f"input conductance of {value.real:.4g} S is not positive")
    return capacitance_ff(value, freq), 1 / value.real / 1e3


def amp_detect(data, vdd, out):
    """Input load, supply current, AMP accuracy, ripple and settling of the detector bench."""
    for suffix, name in (("_i", ""), ("_q", "_q")):
        cap, resistance = _load(data["load"], suffix)
        out(f"cin{name}_ff", cap)
        out(f"rin{name}_kohm", resistance)
    waves = data["waves"]
    time, amp, supply = waves["time"], waves["amp"], waves["supply"]

    # supply, EN low and settled at 300 mV
    idle = window_mean(time, supply, 5e-9, 15e-9)
    running = supply_current(time, supply, 460e-9, 500e-9)
    out("idle_avg", -idle)
    out("run_avg", -running)
    out("idle_na", 1e9 * idle)
    out("supply_ua", 1e6 * running)

    # reads and accuracy
    reads = {}
    for name, (_, end, _) in LEVELS.items():
        reads[name] = window_mean(time, amp, end - READ, end)
        out(f"amp{name}", reads[name])
    for name in ("200", "300", "450", "600", "660", "330", "297", "594", "653"):
        out(f"err{name}_pct", error_pct(reads[name], LEVELS[name][2]))

    # ripple
    for name in ("200", "660"):
        end = LEVELS[name][1]
        top, bottom = extremes(time, amp, end - RIPPLE, end)
        out(f"top{name}", top)
        out(f"bot{name}", bottom)
        out(f"ripple{name}_mv", 1e3 * (top - bottom))

    # settling
    for figure, name in (("settle_enable_ns", "300"), ("settle_up_ns", "330"), ("settle_down_ns", "297"),
                         ("settle_down_high_ns", "594"), ("settle_up_high_ns", "653"),
                         ("settle_to200_ns", "200"), ("settle_to450_ns", "450"),
                         ("settle_to600_ns", "600"), ("settle_to660_ns", "660")):
        start, end, _ = LEVELS[name]
        out(figure, 1e9 * settle_time(time, amp, start, end, reads[name]))

    # the detector's own start-up
    start, end, _ = LEVELS["300"]
    for final_name, figure, node in (("nb_final", "ref_settle_ns", "nb"), ("vb_final", "bias_settle_ns", "vbias")):
        final = window_mean(time, waves[node], end - READ, end)
        out(final_name, final)
        out(figure, 1e9 * settle_time(time, waves[node], start, end, final))


def amp_detect_loop(data, vdd, out):
    """Detector output loop gain at each AMP target."""
    waves = data["waves"]
    freq = waves["time"]
    for target in LOOP_TARGETS:
        tv = waves[f"tv_re_{target}"] + 1j * waves[f"tv_im_{target}"]
        ti = waves[f"ti_re_{target}"] + 1j * waves[f"ti_im_{target}"]
        dc_gain, unity, margin = loop_margins(freq, loop_gain(tv, ti))
        out("ugf", unity)
        out("phase_at", margin - 180.0)
        out("unity_gain_mhz", unity / 1e6)
        out("phase_margin_deg", margin)
        out("dc_gain_db", dc_gain)


def buffer_pair(data, vdd, out):
    """Input load, resting supply, and delay, spacing, duty, swing and supply over the window."""
    load = data["load"]
    rest = load["rest_supply"][0]
    if not rest > 0:
        raise SupplySignError(f"resting supply current {rest * 1e6:.4g} uA is not positive (swapped sign?)")
    out("rest_ua", rest * 1e6)
    out("cin_ff", _load(load)[0])
    waves = data["waves"]
    time = waves["time"]
    start, end = PAIR_WINDOW

    # supply and swing
    current = supply_current(time, waves["supply"], start, end)
    out("run_avg", -current)
    for name in ("outp", "outn"):
        top, bottom = extremes(time, waves[name], start, end)
        out(f"{name}_max", top)
        out(f"{name}_min", bottom)
    out("supply_ua", current * 1e6)
    out("power_mw", current * vdd * 1e3)
    out("swing_pct", common_swing_pct(time, [waves["outp"], waves["outn"]], vdd, start, end))

    # edges
    edges = pair_edges(time, waves["inp"], waves["outp"], waves["outn"], waves["cm"][0], vdd / 2, start)
    for name, value in edges.items():
        out(name, value)
    for name, value in pair_timing(edges).items():
        out(name, value)


def _loop_columns():
    return tuple(f"{ratio}_{part}_{target}" for target in LOOP_TARGETS for ratio in ("tv", "ti")
                 for part in ("re", "im"))


# bench, its figures, and the columns and least rows of each file it reads
SMALL = ("conductance", "susceptance")
BENCHES = {
    "band_bank":       (band_bank, {"small": (SMALL, 16),
                                    "waves": (tuple(f"{kind}_code{code}" for code in BAND_CODES
                                                    for kind in ("vdiff", "ipin")), MIN_POINTS)}),
    "varactor":        (varactor, {"small": (SMALL, 17),
                                   "waves": (tuple(f"{kind}_{swing}_{tune}" for swing in SWINGS_MV
                                                   for tune in TUNES_MV for kind in ("vdiff", "ipin")), MIN_POINTS)}),
    "amp_detect":      (amp_detect, {"load": (tuple(f"{kind}_{tank}" for tank in "iq"
                                                    for kind in ("conductance", "susceptance")), 1),
                                     "waves": (("amp", "supply", "nb", "vbias"), MIN_POINTS)}),
    "amp_detect_loop": (amp_detect_loop, {"waves": (_loop_columns(), MIN_POINTS)}),
    "buffer_pair":     (buffer_pair, {"load": (("rest_supply",) + SMALL, 1),
                                      "waves": (("inp", "outp", "outn", "cm", "supply"), MIN_POINTS)}),
}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    try:
        arguments, vdd = cli.bench_arguments("python3 -m gumtank.blocks", "Print the figures of one block bench run.", BENCHES, "waves.txt", argv)
    except cli.UsageError as error:
        print(error, file=sys.stderr)
        return 2

    def fail(message):
        print(f"{arguments.bench}: {message}", file=sys.stderr)
        return 2

    bench, files = BENCHES[arguments.bench]
    data = {}
    try:
        for name, (columns, rows) in files.items():
            data[name] = read_waves(Path(arguments.folder) / f"{name}.txt", columns, min_points=rows)
    except WaveformError as error:
        return fail(str(error))

    # Figures are printed as they come, so a failure keeps those before it.
    def out(name, value):
        print(f"{name} = {_finite(value, name):.6g}")

    try:
        bench(data, vdd, out)
    except MeasureError as error:
        return fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
