# =============================================================================
# startup_blocks.py  Start-up of the self-biased blocks from EN
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

from gumtank import cli
from gumtank.blocks import settle_time
from gumtank.measure import MeasureError, NoFigure, rising_edges
from gumtank.waves import MIN_POINTS, WaveformError, read_waves

SETTLE_BAND = 0.01   # of the operating point
MIN_MOVE    = 10     # settle bands between the parked level and the operating point
QUIET       = 0.01   # V, largest differential tank swing of a damped core


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def enable_edge(time, enable, vdd):
    """Time at which EN first rises through half the supply."""
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V")
    time = np.asarray(time, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if enable.shape != time.shape or not np.all(np.isfinite(enable)):
        raise MeasureError("EN waveform is garbled")
    edges = rising_edges(time, enable, vdd / 2)
    if len(edges) == 0:
        raise NoFigure(f"EN never rises through {vdd / 2:.3f} V")
    return float(edges[0])


def startup_settle(time, signal, enable_at, level, band=SETTLE_BAND):
    """Time in s from the EN edge until a signal stays within band of its operating point.

    The operating point (level) comes from the DC solution with EN high.
    It must lie at least MIN_MOVE bands from the parked level, which the
    signal holds at the edge, and the run must end inside the band.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("signal is garbled")
    if not math.isfinite(level) or level == 0:
        raise MeasureError(f"operating point of {level}")
    if not time[0] <= enable_at < time[-1]:
        raise NoFigure(f"EN edge at {enable_at * 1e9:.1f} ns is outside the record")

    parked = float(np.interp(enable_at, time, signal))
    step = abs(level - parked)
    if step < MIN_MOVE * band * abs(level):
        raise NoFigure(f"operating point {level:.4g} lies within {MIN_MOVE} bands of the parked level "
                       f"{parked:.4g}, so the DC solution shows no start-up")
    if abs(signal[-1] - parked) < step / 2:
        raise NoFigure(f"never left its parked level: {signal[-1]:.4g} at the end against {parked:.4g} "
                       f"parked and {level:.4g} operating")
    return settle_time(time, signal, enable_at, time[-1], level, band)


def largest_swing(time, signal, start):
    """Largest magnitude of a signal from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("signal is garbled")
    after = time >= start
    if not np.any(after):
        raise NoFigure(f"no samples after {start * 1e9:.1f} ns")
    return float(np.max(np.abs(signal[after])))


def slowest(settles):
    """Name and time of the last signal to settle."""
    if not settles:
        raise MeasureError("no settling times given")
    for name, value in settles.items():
        if not math.isfinite(value):
            raise MeasureError(f"settling time of {name} is not finite")
    name = max(settles, key=settles.get)
    return name, settles[name]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
# signal, printed scale and unit of its operating point
VOLTS = (1e3, "mv")
AMPS  = (1e6, "ua")
BENCHES = {
    "cm_startup":         {"cm_i": VOLTS, "cm_q": VOLTS, "vbp_i": VOLTS, "vbp_q": VOLTS},
    "amp_detect_startup": {"reference": VOLTS, "gate_bias": VOLTS, "supply": AMPS},
    "buffer_startup":     {"gate_p": VOLTS, "gate_n": VOLTS, "gate2_p": VOLTS, "gate2_n": VOLTS,
                           "gate_one": VOLTS, "supply_pair": AMPS, "supply_one": AMPS},
}

# differential tank signals that must stay quiet
QUIET_SIGNALS = {"cm_startup": ("diff_i", "diff_q")}


def startup(signals, waves, levels, vdd, out, quiet=()):
    """Operating point and settling time of every signal, then the slowest."""
    time = waves["time"]
    enable_at = enable_edge(time, waves["enable"], vdd)
    out("enable_ns", enable_at * 1e9)

    # damped tanks must stay quiet
    for name in quiet:
        swing = largest_swing(time, waves[name], enable_at)
        out(f"{name}_peak_mv", swing * 1e3)
        if swing > QUIET:
            raise NoFigure(f"{name} reaches {swing * 1e3:.1f} mV, so the damped tank oscillates")

    settles = {}
    for name, (scale, unit) in signals.items():
        level = float(levels[name][0])
        out(f"{name}_{unit}", level * scale)
        settles[name] = startup_settle(time, waves[name], enable_at, level)
        out(f"{name}_settle_ns", settles[name] * 1e9)
    _, value = slowest(settles)
    out("settle_ns", value * 1e9)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    try:
        arguments, vdd = cli.bench_arguments("python3 -m gumtank.startup_blocks", "Print the start-up figures of one self-biased block run.", BENCHES, "op.txt and waves.txt", argv)
    except cli.UsageError as error:
        print(error, file=sys.stderr)
        return 2

    def fail(message):
        print(f"{arguments.bench}: {message}", file=sys.stderr)
        return 2

    signals = BENCHES[arguments.bench]
    quiet = QUIET_SIGNALS.get(arguments.bench, ())
    folder = Path(arguments.folder)
    try:
        levels = read_waves(folder / "op.txt", list(signals), min_points=1)
        waves = read_waves(folder / "waves.txt", [*signals, *quiet, "enable"], min_points=MIN_POINTS)
    except WaveformError as error:
        return fail(str(error))
    if len(levels["time"]) != 1:
        return fail(f"op.txt holds {len(levels['time'])} operating points, one expected")

    # Figures are printed as they come, so a failure keeps those before it.
    def out(name, value):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    try:
        startup(signals, waves, levels, vdd, out, quiet)
    except MeasureError as error:
        return fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
