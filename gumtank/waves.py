# =============================================================================
# waves.py  Reader for ngspice wrdata waveform files
# =============================================================================

from pathlib import Path

import numpy as np

MIN_POINTS = 100


class WaveformError(Exception):
    """A waveform file that can't be read whole."""


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_waves(path, names, min_points=MIN_POINTS):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name.

    The first column is the time, whatever its header says, and is returned
    under "time". Every other name must appear exactly once in the header.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    text = path.read_text(errors="replace")
    lines = [fields for fields in (line.split() for line in text.splitlines()) if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # A run that was stopped can leave a last number cut short that still
    # parses, so a last line without its newline is refused.
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is not terminated (file cut short?)")

    # header
    header = lines[0]
    if all(_is_number(field) for field in header):
        raise WaveformError(f"{path}: no header line (was wr_vecnames set?)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column names (was wr_singlescale set?)")
    columns = {name: index for index, name in enumerate(header)}
    columns["time"] = 0
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    # rows
    rows = lines[1:]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: non-numeric field ({error})") from None
    if len(rows) < min_points:
        raise WaveformError(f"{path}: {len(rows)} points, at least {min_points} needed")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise WaveformError(f"{path}: NaN or infinite value on line {row}")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}: time not strictly increasing at line {row}")

    return {name: table[:, columns[name]].copy() for name in ["time", *names]}
