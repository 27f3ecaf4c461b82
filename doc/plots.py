# =============================================================================
# plots.py  Datasheet PNG curves, made from a sign-off run
# =============================================================================

import argparse
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gumtank import measure                             # noqa: E402
from gumtank.waves import WaveformError, read_waves     # noqa: E402

OUT          = Path(__file__).resolve().parent
CORNERS      = ("tt", "slow", "fast")
BAND_CODES   = 16
TEMPS        = (-40, 105)                    # C, start-up runs
COVER        = (840.0, 940.0)                # MHz
TARGET_MHZ   = 868.0
MISMATCH_MAX = 4.0                           # deg
PN_LIMITS    = ((-108.0, "limit"), (-115.0, "stretch"))   # dBc/Hz at 1 MHz
PN_OFFSET    = 1e6                           # Hz
MIN_CYCLES   = 10
SIZE         = (6.0, 4.0)                    # in, at 100 dpi
OPTIONAL     = ("tuning", "phase_noise")

COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


class PlotInputError(Exception):
    """An input of a plot that is missing or can't be read whole."""


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: no such file")
    return path.read_text(errors="replace").splitlines()


def _number(text, path, number, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotInputError(f"{path}: line {number}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotInputError(f"{path}: line {number}: {what} {text!r} is not finite")
    return value


def _code(text, path, number, what, count):
    if not re.fullmatch(r"\d+", text) or not int(text) < count:
        raise PlotInputError(f"{path}: line {number}: {what} {text!r} is not a code from 0 to {count - 1}")
    return int(text)


# -----------------------------------------------------------------------------
# Tuning
# -----------------------------------------------------------------------------
def read_tuning_table(path):
    """Trimmed bias code and the band sweep as {band: [(vtune, mhz), ...]}, VTUNE rising."""
    lines = _lines(path)

    # trimmed bias code
    marks = [number for number, line in enumerate(lines) if line.startswith("trimmed bias code")]
    if len(marks) != 1:
        raise PlotInputError(f"{path}: {len(marks)} lines 'trimmed bias code', one expected")
    fields = lines[marks[0]].split()
    if len(fields) != 4:
        raise PlotInputError(f"{path}: line {marks[0] + 1}: garbled trimmed bias code")
    bias = _code(fields[3], path, marks[0] + 1, "bias code", 8)

    # sweep table under its header
    header = next((number for number in range(marks[0] + 1, len(lines))
                   if lines[number].split()[:3] == ["band", "VTUNE", "MHz"]), None)
    if header is None:
        raise PlotInputError(f"{path}: no 'band VTUNE MHz' table after the trimmed bias code")

    table = {}
    end = len(lines)
    for number in range(header + 1, len(lines)):
        fields = lines[number].split()
        if not fields or not re.fullmatch(r"-?\d+", fields[0]):
            end = number
            break
        where = number + 1
        if len(fields) < 3:
            raise PlotInputError(f"{path}: line {where}: {len(fields)} fields, band, VTUNE and MHz expected")
        band = _code(fields[0], path, where, "band", BAND_CODES)
        vtune = _number(fields[1], path, where, "VTUNE")
        mhz = _number(fields[2], path, where, "frequency")
        if not mhz > 0:
            raise PlotInputError(f"{path}: line {where}: frequency {mhz} MHz is not positive")
        if (band, vtune) in table:
            raise PlotInputError(f"{path}: line {where}: band {band} at VTUNE {vtune} V appears twice")
        table[band, vtune] = mhz

    # A log cut short can end on a row whose last number still parses, so
    # the row count is held to the count that the bench prints after it.
    counts = [line.split() for line in lines[end:] if line.startswith("sweep of ")]
    if len(counts) != 1 or len(counts[0]) < 4 or counts[0][3].rstrip(",") != "points":
        raise PlotInputError(f"{path}: no single 'sweep of N points' line after the band table")
    if counts[0][2] != str(len(table)):
        raise PlotInputError(f"{path}: the band table has {len(table)} rows, the sweep {counts[0][2]} points")

    # every band at the same VTUNE points
    if not table:
        raise PlotInputError(f"{path}: the band table has no rows")
    ends = sorted({vtune for _, vtune in table})
    if len(ends) < 2:
        raise PlotInputError(f"{path}: the band table has one VTUNE point only")
    for band in range(BAND_CODES):
        for vtune in ends:
            if (band, vtune) not in table:
                raise PlotInputError(f"{path}: band {band} has no row at VTUNE {vtune} V")
    return bias, {band: [(vtune, table[band, vtune]) for vtune in ends] for band in range(BAND_CODES)}


def read_curves(path, key, columns):
    """Rows of the lines that begin with key, each of the given column count, as numbers."""
    rows = []
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if not fields or fields[0] != key:
            continue
        if len(fields) != columns + 1:
            raise PlotInputError(f"{path}: line {number}: {key} with {len(fields) - 1} values, "
                                 f"{columns} expected")
        rows.append([_number(field, path, number, key) for field in fields[1:]])
    return rows


def read_model_curves(path):
    """Model frequency lines 'model_curve band vtune mhz' as {band: [(vtune, mhz), ...]}; {} when none."""
    curves = {}
    for band, vtune, mhz in read_curves(path, "model_curve", 3):
        if not (band.is_integer() and 0 <= band < BAND_CODES):
            raise PlotInputError(f"{path}: model_curve band {band:g} is not a code from 0 to {BAND_CODES - 1}")
        if not mhz > 0:
            raise PlotInputError(f"{path}: model_curve frequency {mhz} MHz is not positive")
        curves.setdefault(int(band), []).append((vtune, mhz))

    for band, points in curves.items():
        points.sort()
        if len({vtune for vtune, _ in points}) != len(points):
            raise PlotInputError(f"{path}: model_curve repeats a VTUNE point of band {band}")
    return curves


def check_model_curves(curves, path):
    """Every band has a model curve of two points or more."""
    for band in range(BAND_CODES):
        if len(curves.get(band, ())) < 2:
            raise PlotInputError(f"{path}: model_curve has {len(curves.get(band, ()))} points for band {band}, "
                                 f"two or more needed")


def tuning_inputs(build, allow_missing=False):
    """Per corner: trimmed bias, transistor points, model curves (None where allowed missing), log name."""
    inputs = {}
    for corner in CORNERS:
        log = Path(build) / "spec" / "tuning" / corner / "command.log"
        bias, points = read_tuning_table(log)
        curves = read_model_curves(log)
        if curves:
            check_model_curves(curves, log)
        elif allow_missing:
            curves = None
        else:
            raise PlotInputError(f"{log}: no model_curve lines (give --allow-missing tuning to draw "
                                 f"the transistor points alone)")
        inputs[corner] = (bias, points, curves)
    return inputs


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------
def read_envelope(path):
    """Differential I tank peak of each cycle in mV against ns from the EN edge."""
    try:
        waves = read_waves(path, ["ip", "in", "en"])
    except WaveformError as error:
        raise PlotInputError(str(error)) from None
    time, enable = waves["time"], waves["en"]

    # EN edge at half its own high level
    high = float(enable.max())
    if not high > 0.5:
        raise PlotInputError(f"{path}: EN never rises above 0.5 V")
    edges = measure.rising_edges(time, enable, high / 2)
    if len(edges) == 0:
        raise PlotInputError(f"{path}: EN has no rising edge")
    edge = float(edges[0])

    after = time >= edge
    stamps, peaks = measure.cycle_amplitudes(time[after], waves["ip"][after], waves["in"][after])
    if len(peaks) < MIN_CYCLES:
        raise PlotInputError(f"{path}: {len(peaks)} cycles after EN, at least {MIN_CYCLES} needed")
    return (stamps - edge) * 1e9, peaks * 1e3


def startup_inputs(build):
    runs = {}
    for corner in CORNERS:
        for temp in TEMPS:
            folder = Path(build) / "spec" / "startup" / f"{corner}_band_15_bias_0_temp_{temp}"
            runs[corner, temp] = read_envelope(folder / "waves.txt")
    return runs


# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------
def read_phase_error(path):
    """The printed phase_error_deg of one quadrature run."""
    values = []
    for number, line in enumerate(_lines(path), start=1):
        fields = line.split()
        if fields[:1] != ["phase_error_deg"]:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise PlotInputError(f"{path}: line {number}: garbled phase_error_deg line")
        values.append(_number(fields[2], path, number, "phase_error_deg"))
    if len(values) != 1:
        raise PlotInputError(f"{path}: {len(values)} phase_error_deg lines, one expected")
    if values[0] < 0:
        raise PlotInputError(f"{path}: phase_error_deg {values[0]} is negative")
    return values[0]


def mismatch_inputs(build, stem="tt_band_8_bias_4_sample_"):
    """Phase error of every mismatch sample, in sample order, samples 1 to N all present."""
    folder = Path(build) / "spec" / "quadrature"
    samples = {}
    if folder.is_dir():
        for run in folder.glob(f"{stem}*"):
            suffix = run.name[len(stem):]
            if not re.fullmatch(r"\d+", suffix):
                raise PlotInputError(f"{run}: not a sample folder")
            samples[int(suffix)] = run
    if not samples:
        raise PlotInputError(f"{folder}: no {stem}N folders")
    missing = sorted(set(range(1, max(samples) + 1)) - set(samples))
    if missing or 0 in samples:
        raise PlotInputError(f"{folder}: samples {missing or [0]} missing or out of range")
    return [(sample, read_phase_error(samples[sample] / "post.log")) for sample in sorted(samples)]


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------
def read_pn_curve(path):
    """Model estimate lines 'pn_curve offset_hz dbc' as [(offset, dbc), ...], offset rising; [] when none."""
    curve = read_curves(path, "pn_curve", 2)
    for offset, _ in curve:
        if not offset > 0:
            raise PlotInputError(f"{path}: pn_curve offset {offset} Hz is not positive")
    offsets = [offset for offset, _ in curve]
    if len(set(offsets)) != len(offsets):
        raise PlotInputError(f"{path}: pn_curve repeats an offset")
    if len(curve) == 1:
        raise PlotInputError(f"{path}: pn_curve has one point only")
    return sorted((offset, dbc) for offset, dbc in curve)


def phase_noise_inputs(build, allow_missing=False):
    """Per corner: the model estimate, or None where it is missing and that is allowed."""
    curves = {}
    for corner in CORNERS:
        log = Path(build) / "spec" / "phase_noise" / corner / "command.log"
        curve = read_pn_curve(log) if log.is_file() or not allow_missing else []
        if not curve and not allow_missing:
            raise PlotInputError(f"{log}: no pn_curve lines")
        curves[corner] = curve or None
    return curves


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return pyplot


def _title(text, run):
    return f"{text}, run {run}" if run else text


def _save(pyplot, figure, name, run):
    from PIL import Image, PngImagePlugin

    # Agg writes 32-bit RGBA, near 90 kB for the tuning plot; a 256-colour
    # palette keeps every plot well under 60 kB with no visible change.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    pyplot.close(figure)
    source = f"sign-off run {run}" if run else "a sign-off run folder"
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "doc/plots.py")
    text.add_text("Description", f"Generated by doc/plots.py from {source}")
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    path = OUT / name
    image.save(path, format="PNG", optimize=True, pnginfo=text)
    return path


def draw_tuning(inputs, run):
    pyplot = _pyplot()
    from matplotlib.lines import Line2D

    figure, axes = pyplot.subplots(1, len(CORNERS), sharey=True, figsize=SIZE, layout="constrained")
    colours = pyplot.get_cmap("viridis")
    mixed = any(inputs[corner][2] is None for corner in CORNERS) and any(
        inputs[corner][2] is not None for corner in CORNERS)
    joined_style = ":" if mixed else "-"
    for axis, corner in zip(axes, CORNERS):
        bias, points, curves = inputs[corner]
        for band in range(BAND_CODES):
            colour = colours(band / (BAND_CODES - 1))
            vtune, mhz = zip(*points[band])
            if curves is None:
                axis.plot(vtune, mhz, joined_style, color=colour, linewidth=0.8)
            else:
                model_vtune, model_mhz = zip(*curves[band])
                axis.plot(model_vtune, model_mhz, "-", color=colour, linewidth=0.8)
            axis.plot(vtune, mhz, "o", color=colour, markersize=2.5)
        for level in COVER:
            axis.axhline(level, color="0.3", linewidth=0.8)
        axis.axhline(TARGET_MHZ, color="tab:red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{corner}, bias {bias}")
        axis.set_xlabel("VTUNE (V)")
        axis.set_xticks([0.2, 0.6, 1.0])
        axis.grid(alpha=0.3)

    # band labels on the first panel
    points = inputs[CORNERS[0]][1]
    axes[0].set_ylabel("frequency (MHz)")
    axes[0].annotate("band 0", points[0][0], xytext=(3, 3), textcoords="offset points")
    axes[0].annotate("band 15", points[BAND_CODES - 1][0], xytext=(3, -3), textcoords="offset points", va="top")
    without = [corner for corner in CORNERS if inputs[corner][2] is None]
    handles = [Line2D([], [], color="0.2", marker="o", linestyle="none", markersize=3,
                      label="transistors (extracted core)")]
    if len(without) < len(CORNERS):
        handles.append(Line2D([], [], color="0.2", linewidth=0.8, label="model"))
    if without:
        where = "" if len(without) == len(CORNERS) else f" at {', '.join(without)}"
        handles.append(Line2D([], [], color="0.2", linewidth=0.8, linestyle=":" if where else "-",
                              label=f"transistor points joined, no model curve found{where}"))
    handles += [Line2D([], [], color="0.3", linewidth=0.8, label="840 and 940 MHz"),
                Line2D([], [], color="tab:red", linewidth=0.8, linestyle="--", label="868 MHz")]
    figure.legend(handles=handles, loc="outside lower center", ncol=2, frameon=False)
    figure.suptitle(_title("Frequency against VTUNE, every band, trimmed bias", run), fontsize=8)
    return _save(pyplot, figure, "tuning.png", run), without


def draw_startup(runs, run):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, layout="constrained")
    for (corner, temp), (time, peak) in runs.items():
        axis.plot(time, peak, color=COLOURS[corner], linestyle="-" if temp < 0 else "--", linewidth=0.9,
                  label=f"{corner}, {temp} C")
    axis.set_xlabel("time from EN (ns)")
    axis.set_ylabel("I tank differential peak (mV)")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right", ncol=2)
    axis.set_title(_title("Start-up envelope, band 15, bias 0, extracted core", run))
    return _save(pyplot, figure, "startup.png", run)


def draw_mismatch(samples, run):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, layout="constrained")
    numbers = [sample for sample, _ in samples]
    errors = [error for _, error in samples]
    colours = ["tab:red" if error > MISMATCH_MAX else "tab:blue" for error in errors]
    axis.bar(numbers, errors, color=colours, width=0.7)
    axis.axhline(MISMATCH_MAX, color="0.2", linestyle="--", linewidth=0.9, label=f"limit {MISMATCH_MAX:g} deg")
    axis.set_xticks(numbers)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("phase error (deg)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(loc="upper right")
    outside = sum(error > MISMATCH_MAX for error in errors)
    axis.set_title(_title(f"Phase error of {len(samples)} mismatch samples, tt, band 8, bias 4, "
                          f"{outside} outside", run))
    return _save(pyplot, figure, "mismatch.png", run)


def draw_phase_noise(curves, logs, run):
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=SIZE, layout="constrained")
    missing = []
    for corner, curve in curves.items():
        if curve is None:
            missing.append(corner)
            continue
        offsets, dbc = zip(*curve)
        axis.semilogx(offsets, dbc, color=COLOURS[corner], linewidth=0.9, label=f"model estimate, {corner}")
    axis.set_xscale("log")

    for level, what in PN_LIMITS:
        axis.plot([PN_OFFSET], [level], "v", color="tab:red" if what == "limit" else "tab:orange",
                  label=f"{what}, {level:g} dBc/Hz at 1 MHz")
    if missing:
        axis.plot([], [], " ", label=f"no model estimate found: {', '.join(missing)}")
    if len(missing) == len(curves):
        axis.set_xlim(1e4, 1e7)
        axis.set_ylim(-150, -60)
        axis.text(0.3, 0.5, "no pn_curve lines found in\n" + "\n".join(logs), transform=axis.transAxes,
                  ha="center", va="center", color="0.3")

    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right")
    axis.set_title(_title("Phase noise, model estimate", run))
    return _save(pyplot, figure, "phase_noise.png", run), missing


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Draw the datasheet's curves from a sign-off run folder.")
    parser.add_argument("build", help="sign-off run folder, such as build/signoff/gumtank")
    parser.add_argument("--allow-missing", action="append", default=[], choices=OPTIONAL, metavar="NAME",
                        help="draw this plot without its model input: " + ", ".join(OPTIONAL))
    parser.add_argument("--run", default="", help="run name printed in each title")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    allowed = set(arguments.allow_missing)

    # read every input before any PNG is written
    try:
        if not build.is_dir():
            raise PlotInputError(f"{build}: no such folder")
        tuning = tuning_inputs(build, "tuning" in allowed)
        startup = startup_inputs(build)
        mismatch = mismatch_inputs(build)
        noise = phase_noise_inputs(build, "phase_noise" in allowed)
    except PlotInputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    path, without = draw_tuning(tuning, arguments.run)
    print(f"{path}: {len(CORNERS)} corners, {BAND_CODES} bands"
          + (f", no model curve found at {', '.join(without)}" if without else ", with model curves"))
    print(f"{draw_startup(startup, arguments.run)}: {len(startup)} runs")
    print(f"{draw_mismatch(mismatch, arguments.run)}: {len(mismatch)} samples, "
          f"worst {max(error for _, error in mismatch):.3f} deg")
    logs = [f"spec/phase_noise/{corner}/command.log" for corner in CORNERS]
    path, missing = draw_phase_noise(noise, logs, arguments.run)
    print(f"{path}: model estimate" + (f", none found at {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
