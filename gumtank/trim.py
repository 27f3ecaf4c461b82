# =============================================================================
# trim.py  Production trim of the bias and band codes
# =============================================================================

import math
import numbers
from dataclasses import dataclass, field

# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------
# The bias trim constants mirror those of the tuning bench, and a test holds
# the two copies equal.
TRIM_BAND    = 15
TRIM_VTUNE   = 1.0            # V, band 15 at the top of VTUNE is the lowest frequency, so the weakest tank
TRIM_TARGET  = 0.310          # V at AMP, differential peak
CHECK_BAND   = 0
CHECK_VTUNE  = 0.2            # V, the highest frequency, so the strongest tank
AMP_LIMIT    = 0.600          # V at AMP, band 0 must read below it
BIAS_CODES   = 8
BAND_CODES   = 16
BAND_BITS    = (BAND_CODES - 1).bit_length()
SEARCH_VTUNE = 0.6            # V
FINE_ENDS    = (0.2, 1.0)     # V, high and low frequency end of a band
TARGET_MHZ   = 868.0

# -----------------------------------------------------------------------------
# Steps, as named in the log and in errors
# -----------------------------------------------------------------------------
BIAS_STEP      = "bias trim"
CHECK_STEP     = "band 0 check"
SEARCH_STEP    = "band search"
ENDS_STEP      = "band ends"
NEIGHBOUR_STEP = "neighbour band"


class TrimError(Exception):
    """The trim stopped; log holds every question asked up to then."""

    def __init__(self, message, log):
        super().__init__(message)
        self.log = list(log)


class MeasurementFailed(TrimError):
    """The part raised, or gave no usable number."""


class PartRejected(TrimError):
    """The part cannot be trimmed into its amplitude window."""


@dataclass(frozen=True)
class Question:
    """One reading asked of the part: AMP in V, frequency in MHz."""

    step: str
    quantity: str
    band: int
    bias: int
    vtune: float
    answer: float

    def __str__(self):
        value = f"{self.answer * 1e3:8.1f} mV" if self.quantity == "amp" else f"{self.answer:8.3f} MHz"
        return (f"{self.step:>14s}: {self.quantity:9s} band {self.band:2d}, bias {self.bias}, "
                f"VTUNE {self.vtune:.1f} V: {value}")


@dataclass(frozen=True)
class Trim:
    band: int
    bias: int
    margin_mhz: float
    log: tuple = field(repr=False)

    @property
    def frequency_measurements(self):
        return sum(question.quantity == "frequency" for question in self.log)


# -----------------------------------------------------------------------------
# Questions to the part
# -----------------------------------------------------------------------------
class Tester:
    """Asks a part for AMP and frequency readings and logs each answer.

    The part has two methods, amp(band, bias, vtune) in volts and
    frequency(band, bias, vtune) in MHz, called with keywords.
    """

    def __init__(self, part):
        for method in ("amp", "frequency"):
            if not callable(getattr(part, method, None)):
                raise TypeError(f"part {part!r} has no {method}() method")
        self.part = part
        self.log = []

    def amp(self, step, band, bias, vtune):
        return self.ask(step, "amp", band, bias, vtune)

    def frequency(self, step, band, bias, vtune):
        return self.ask(step, "frequency", band, bias, vtune)

    def ask(self, step, quantity, band, bias, vtune):
        what = f"{quantity} at band {band}, bias {bias}, VTUNE {vtune} V"
        try:
            answer = getattr(self.part, quantity)(band=band, bias=bias, vtune=vtune)
        except Exception as error:
            raise MeasurementFailed(f"trim stopped at the {step}: {what} failed: {error!r}", self.log) from error

        # bool is an int in Python, but never a reading
        number = isinstance(answer, numbers.Real) and not isinstance(answer, bool)
        if not (number and math.isfinite(answer)):
            raise MeasurementFailed(f"trim stopped at the {step}: {what} gave {answer!r}, not a finite number",
                                    self.log)
        if quantity == "frequency" and not answer > 0:
            raise MeasurementFailed(f"trim stopped at the {step}: {what} gave {answer!r}, not a positive frequency",
                                    self.log)

        self.log.append(Question(step, quantity, band, bias, vtune, float(answer)))
        return float(answer)


# -----------------------------------------------------------------------------
# Band margin
# -----------------------------------------------------------------------------
def margin(high, low, target=TARGET_MHZ):
    """Depth in MHz of the target inside a band's fine range, negative outside.

    high and low are the frequencies at the low and the high VTUNE end. A
    band that tunes the wrong way reads negative.
    """
    return min(high - target, target - low)


def short_side(band, high, low, target=TARGET_MHZ):
    """The neighbour of a band on the side where the target is nearer the band's end.

    A tie goes to the band below in frequency.
    """
    return band + 1 if target - low <= high - target else band - 1


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
def trim_bias(tester):
    """Lowest bias code whose AMP meets the target at the weakest tank, checked at the strongest."""
    for bias in range(BIAS_CODES):
        reading = tester.amp(BIAS_STEP, TRIM_BAND, bias, TRIM_VTUNE)
        if reading >= TRIM_TARGET:
            break
    else:
        raise PartRejected(f"part rejected: AMP reads {reading * 1e3:.1f} mV at band {TRIM_BAND}, "
                           f"VTUNE {TRIM_VTUNE} V and bias code {BIAS_CODES - 1}, "
                           f"short of {TRIM_TARGET * 1e3:.0f} mV", tester.log)

    reading = tester.amp(CHECK_STEP, CHECK_BAND, bias, CHECK_VTUNE)
    if not reading < AMP_LIMIT:
        raise PartRejected(f"part rejected: AMP reads {reading * 1e3:.1f} mV at band {CHECK_BAND}, "
                           f"VTUNE {CHECK_VTUNE} V and bias code {bias}, not below {AMP_LIMIT * 1e3:.0f} mV",
                           tester.log)
    return bias


def search_band(tester, bias):
    """Binary search, most significant bit first, at the middle of VTUNE.

    A bit stays set while the trial band still runs at or above the target,
    so the search ends on the lowest band in frequency that does.
    """
    band = 0
    for bit in reversed(range(BAND_BITS)):
        trial = band | (1 << bit)
        if tester.frequency(SEARCH_STEP, trial, bias, SEARCH_VTUNE) >= TARGET_MHZ:
            band = trial
    return band


def fine_range(tester, step, band, bias):
    """Frequencies of a band at the low and the high VTUNE end."""
    return tuple(tester.frequency(step, band, bias, vtune) for vtune in FINE_ENDS)


def trim(part):
    """Bias and band codes for a part, as a tester runs them.

    Raises PartRejected for a part outside its amplitude window and
    MeasurementFailed for a reading that fails. A negative margin in the
    result means the target lies outside the kept band.
    """
    tester = Tester(part)
    bias = trim_bias(tester)

    band = search_band(tester, bias)
    high, low = fine_range(tester, ENDS_STEP, band, bias)
    kept = margin(high, low)

    # the neighbour is kept only on a strictly larger margin
    neighbour = short_side(band, high, low)
    if 0 <= neighbour < BAND_CODES:
        depth = margin(*fine_range(tester, NEIGHBOUR_STEP, neighbour, bias))
        if depth > kept:
            band, kept = neighbour, depth

    return Trim(band=band, bias=bias, margin_mhz=kept, log=tuple(tester.log))
