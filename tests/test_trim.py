# =============================================================================
# test_trim.py  Trim procedure on made-up parts
# =============================================================================

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from gumtank import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Test parts
# -----------------------------------------------------------------------------
def _table(rows, columns, what):
    """A list of rows of finite numbers, each of the given length."""
    if not isinstance(rows, list):
        raise ValueError(f"{what} is not a table")
    for index, row in enumerate(rows):
        if not (isinstance(row, list) and len(row) == columns):
            raise ValueError(f"{what}, row {index}: {row!r} is not {columns} values")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{what}, row {index}: {value!r} is not a finite number")
    return [[float(value) for value in row] for row in rows]


def _points(values, what):
    if not isinstance(values, list):
        raise ValueError(f"{what} {values!r} is not a list")
    points = _table([values], len(values), what)[0]
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{what} {values!r} is not two or more rising VTUNE points")
    return points


class TablePart:
    """A part that answers from a case file, linear in VTUNE between its points.

    It answers AMP only at the bands its file lists and refuses any other
    question, so a procedure that asks the wrong thing stops.
    """

    def __init__(self, name):
        self.path = CASES / name
        with open(self.path, "rb") as file:
            text = file.read().decode()
        try:
            data = tomllib.loads(text)
            frequency, amp = data["frequency"], data["amp"]
            self.frequency_vtune = _points(frequency["vtune"], "frequency VTUNE points")
            self.frequency_table = _table(frequency["mhz"], len(self.frequency_vtune), "frequency")
            self.amp_vtune = _points(amp["vtune"], "AMP VTUNE points")
            self.amp_tables = {int(band): _table(rows, len(self.amp_vtune), f"AMP at band {band}")
                               for band, rows in amp["bands"].items()}
        except KeyError as missing:
            raise ValueError(f"{self.path.name}: no {missing} table") from None
        except ValueError as problem:
            raise ValueError(f"{self.path.name}: {problem}") from None
        if len(self.frequency_table) != trim.BAND_CODES:
            raise ValueError(f"{self.path.name}: {len(self.frequency_table)} bands, {trim.BAND_CODES} needed")
        for band, rows in self.amp_tables.items():
            if len(rows) != trim.BIAS_CODES:
                raise ValueError(f"{self.path.name}: AMP at band {band} has {len(rows)} bias codes")
        for band in (trim.TRIM_BAND, trim.CHECK_BAND):
            if band not in self.amp_tables:
                raise ValueError(f"{self.path.name}: no AMP table at band {band}")

    @staticmethod
    def _between(points, values, vtune):
        if not points[0] <= vtune <= points[-1]:
            raise ValueError(f"VTUNE {vtune} V is outside {points[0]} to {points[-1]} V")
        for index in range(len(points) - 1):
            low, high = points[index], points[index + 1]
            if vtune <= high:
                weight = (vtune - low) / (high - low)
                return values[index] * (1 - weight) + values[index + 1] * weight

    @staticmethod
    def _code(code, count, what):
        if not (isinstance(code, int) and 0 <= code < count):
            raise LookupError(f"{what} code {code!r}")

    def amp(self, band, bias, vtune):
        self._code(bias, trim.BIAS_CODES, "bias")
        if band not in self.amp_tables:
            raise LookupError(f"no AMP reading at band {band!r}")
        return self._between(self.amp_vtune, self.amp_tables[band][bias], vtune)

    def frequency(self, band, bias, vtune):
        self._code(bias, trim.BIAS_CODES, "bias")
        self._code(band, trim.BAND_CODES, "band")
        return self._between(self.frequency_vtune, self.frequency_table[band], vtune)


class Altered:
    """A part with some answers replaced; an exception as an answer is raised."""

    def __init__(self, part, answers):
        self.part, self.answers = part, answers

    def _answer(self, quantity, band, bias, vtune):
        key = (quantity, band, bias, vtune)
        if key not in self.answers:
            return getattr(self.part, quantity)(band=band, bias=bias, vtune=vtune)
        if isinstance(self.answers[key], Exception):
            raise self.answers[key]
        return self.answers[key]

    def amp(self, band, bias, vtune):
        return self._answer("amp", band, bias, vtune)

    def frequency(self, band, bias, vtune):
        return self._answer("frequency", band, bias, vtune)


class Shifted:
    """A part whose every frequency is moved by a fixed number of MHz."""

    def __init__(self, part, mhz):
        self.part, self.mhz = part, mhz

    def amp(self, band, bias, vtune):
        return self.part.amp(band=band, bias=bias, vtune=vtune)

    def frequency(self, band, bias, vtune):
        return self.part.frequency(band=band, bias=bias, vtune=vtune) + self.mhz


def questions(log):
    return [(question.step, question.quantity, question.band, question.bias, question.vtune) for question in log]


def bias_reads(last):
    return [("bias trim", "amp", 15, bias, 1.0) for bias in range(last + 1)]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_normal_part():
    # bias 4 is the first to reach 310 mV (322 mV), band 0 then reads 441 mV.
    # The search keeps bits 8 and 2 (894.4 and 869.5 MHz at 0.6 V) and drops
    # 4 and 1 (845.3 and 860.0 MHz). Band 10 spans 879.0 to 846.0 MHz, 11.0 MHz
    # above 868 and 22.0 below, so band 9 (891.3 to 858.2 MHz, 9.8) is asked.
    result = trim.trim(TablePart("part_normal.toml"))
    assert (result.band, result.bias, result.frequency_measurements) == (10, 4, 8)
    assert result.margin_mhz == pytest.approx(11.0, abs=0.01)
    assert questions(result.log) == bias_reads(4) + [
        ("band 0 check", "amp", 0, 4, 0.2),
        ("band search", "frequency", 8, 4, 0.6),
        ("band search", "frequency", 12, 4, 0.6),
        ("band search", "frequency", 10, 4, 0.6),
        ("band search", "frequency", 11, 4, 0.6),
        ("band ends", "frequency", 10, 4, 0.2),
        ("band ends", "frequency", 10, 4, 1.0),
        ("neighbour band", "frequency", 9, 4, 0.2),
        ("neighbour band", "frequency", 9, 4, 1.0),
    ]
    answers = [question.answer for question in result.log]
    assert answers == pytest.approx([0.232, 0.254, 0.277, 0.299, 0.322, 0.441,
                                     894.4, 845.3, 869.5, 860.0, 879.0, 846.0, 891.3, 858.2])


def test_target_on_band_edge():
    # The search ends on band 9, whose VTUNE 1.0 V end is exactly 868.0 MHz,
    # so band 10 (887.8 to 855.8 MHz, 19.8 above and 12.2 below) is kept.
    # AMP reads exactly 310 mV at bias 2, which meets the target.
    result = trim.trim(TablePart("part_band_edge.toml"))
    assert (result.band, result.bias, result.frequency_measurements) == (10, 2, 8)
    assert result.margin_mhz == pytest.approx(12.2, abs=0.01)
    assert questions(result.log) == bias_reads(2) + [
        ("band 0 check", "amp", 0, 2, 0.2),
        ("band search", "frequency", 8, 2, 0.6),
        ("band search", "frequency", 12, 2, 0.6),
        ("band search", "frequency", 10, 2, 0.6),
        ("band search", "frequency", 9, 2, 0.6),
        ("band ends", "frequency", 9, 2, 0.2),
        ("band ends", "frequency", 9, 2, 1.0),
        ("neighbour band", "frequency", 10, 2, 0.2),
        ("neighbour band", "frequency", 10, 2, 1.0),
    ]


@pytest.mark.parametrize("low_end, band, margin", [
    (850.0, 9, 18.0),    # band 9 now 23.3 above and 18.0 below, larger than band 10's 11.0
    (857.0, 10, 11.0),   # an equal margin keeps the searched band
])
def test_neighbour_above(low_end, band, margin):
    part = Altered(TablePart("part_normal.toml"), {("frequency", 9, 4, 1.0): low_end})
    result = trim.trim(part)
    assert (result.band, result.bias, result.frequency_measurements) == (band, 4, 8)
    assert result.margin_mhz == pytest.approx(margin, abs=0.01)


def test_search_keeps_a_bit_at_the_target():
    # band 11 at exactly 868 MHz keeps its bit, then band 10 wins on margin
    part = Altered(TablePart("part_normal.toml"), {("frequency", 11, 4, 0.6): 868.0})
    result = trim.trim(part)
    assert (result.band, result.frequency_measurements) == (10, 8)
    assert result.margin_mhz == pytest.approx(11.0, abs=0.01)
    assert [question.band for question in result.log[6:]] == [8, 12, 10, 11, 11, 11, 10, 10]


@pytest.mark.parametrize("name, shift, band, margin, asked", [
    # every search bit dropped, band 0 spans 881.4 to 848.1 MHz, short side above
    ("part_normal.toml", -120.0, 0, 13.4, [8, 4, 2, 1]),
    # every search bit kept, band 15 spans 889.2 to 857.2 MHz, short side below
    ("part_band_edge.toml", 62.0, 15, 10.8, [8, 12, 14, 15]),
])
def test_no_neighbour_past_the_last_band(name, shift, band, margin, asked):
    result = trim.trim(Shifted(TablePart(name), shift))
    assert (result.band, result.frequency_measurements) == (band, 6)
    assert result.margin_mhz == pytest.approx(margin, abs=0.01)
    frequency_questions = [question for question in questions(result.log) if question[1] == "frequency"]
    assert [question[2] for question in frequency_questions] == asked + [band, band]
    assert [question[4] for question in frequency_questions] == [0.6] * 4 + [0.2, 1.0]


@pytest.mark.parametrize("high, low, expected", [
    (900.0, 868.0, 0.0),
    (879.0, 846.0, 11.0),
    (891.3, 858.2, 9.8),
    (860.0, 830.0, -8.0),      # band below the target
    (900.0, 875.0, -7.0),      # band above the target
    (846.0, 879.0, -22.0),     # tunes the wrong way
])
def test_margin(high, low, expected):
    assert trim.margin(high, low) == pytest.approx(expected, abs=1e-9)


def test_short_side():
    assert trim.short_side(10, 879.0, 846.0) == 9
    assert trim.short_side(9, 900.0, 868.0) == 10
    assert trim.short_side(5, 888.0, 848.0) == 6


# -----------------------------------------------------------------------------
# Rejected parts
# -----------------------------------------------------------------------------
def test_short_at_code_7_rejected():
    with pytest.raises(trim.PartRejected, match=r"305\.0 mV at band 15, VTUNE 1\.0 V and bias code 7") as caught:
        trim.trim(TablePart("part_short.toml"))
    assert questions(caught.value.log) == bias_reads(7)


def test_over_limit_at_band_0_rejected():
    with pytest.raises(trim.PartRejected, match=r"612\.0 mV at band 0, VTUNE 0\.2 V and bias code 5") as caught:
        trim.trim(TablePart("part_hot.toml"))
    assert questions(caught.value.log) == bias_reads(5) + [("band 0 check", "amp", 0, 5, 0.2)]


def test_band_0_limit_is_exclusive():
    part = TablePart("part_normal.toml")
    with pytest.raises(trim.PartRejected, match="600.0 mV"):
        trim.trim(Altered(part, {("amp", 0, 4, 0.2): 0.600}))
    assert trim.trim(Altered(part, {("amp", 0, 4, 0.2): 0.5999})).bias == 4


# -----------------------------------------------------------------------------
# Failed measurements
# -----------------------------------------------------------------------------
STEPS = [
    (("amp", 15, 2, 1.0), "bias trim", 2),
    (("amp", 0, 4, 0.2), "band 0 check", 5),
    (("frequency", 12, 4, 0.6), "band search", 7),
    (("frequency", 10, 4, 1.0), "band ends", 11),
    (("frequency", 9, 4, 0.2), "neighbour band", 12),
]

ANSWERS = [RuntimeError("no lock"), float("nan"), float("inf"), None, "868.0", True]


@pytest.mark.parametrize("question, step, asked", STEPS)
@pytest.mark.parametrize("answer", ANSWERS, ids=repr)
def test_failed_measurement_stops(question, step, asked, answer):
    quantity, band, bias, vtune = question
    part = Altered(TablePart("part_normal.toml"), {question: answer})
    with pytest.raises(trim.MeasurementFailed) as caught:
        trim.trim(part)
    message = str(caught.value)
    assert f"trim stopped at the {step}: {quantity} at band {band}, bias {bias}, VTUNE {vtune} V" in message
    assert len(caught.value.log) == asked


@pytest.mark.parametrize("answer", [0.0, -868.0])
def test_frequency_not_positive_stops(answer):
    part = Altered(TablePart("part_normal.toml"), {("frequency", 8, 4, 0.6): answer})
    with pytest.raises(trim.MeasurementFailed, match="band search.*not a positive frequency"):
        trim.trim(part)


def test_part_without_readings():
    class Silent:
        def amp(self, band, bias, vtune):
            return 0.3

    with pytest.raises(TypeError, match="frequency"):
        trim.trim(Silent())


# -----------------------------------------------------------------------------
# Case files
# -----------------------------------------------------------------------------
def test_missing_case_file():
    with pytest.raises(FileNotFoundError):
        TablePart("part_not_there.toml")


@pytest.mark.parametrize("name, problem", [
    ("part_short_row.toml", r"frequency, row 7: \[916.0, 906.6\] is not 3 values"),
    ("part_text_value.toml", r"AMP at band 15, row 3: 'n/a' is not a finite number"),
    ("part_nan.toml", r"frequency, row 12: nan is not a finite number"),
    ("part_no_band_15.toml", "no AMP table at band 15"),
    ("part_cut_off.toml", r"part_cut_off.toml: Invalid value \(at end of document\)"),
])
def test_garbled_case_file(name, problem):
    with pytest.raises(ValueError, match=problem):
        TablePart(name)


def test_test_part_interpolates_in_vtune():
    part = TablePart("part_normal.toml")
    assert part.frequency(band=10, bias=0, vtune=0.4) == pytest.approx((879.0 + 869.5) / 2)
    assert part.frequency(band=10, bias=0, vtune=0.8) == pytest.approx((869.5 + 846.0) / 2)
    assert part.amp(band=15, bias=4, vtune=0.6) == pytest.approx((0.341 + 0.322) / 2)
    with pytest.raises(ValueError):
        part.frequency(band=10, bias=0, vtune=1.1)
    with pytest.raises(LookupError):
        part.amp(band=8, bias=0, vtune=0.6)


# -----------------------------------------------------------------------------
# Constants shared with the tuning bench
# -----------------------------------------------------------------------------
def test_constants_match_tuning_bench():
    spec = importlib.util.spec_from_file_location("tuning_bench", ROOT / "benches" / "tuning.py")
    tuning = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tuning)
    for name in ("TRIM_BAND", "TRIM_VTUNE", "TRIM_TARGET", "BIAS_CODES", "BAND_CODES", "FINE_ENDS"):
        assert getattr(tuning, name) == getattr(trim, name), name
