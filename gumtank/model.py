# =============================================================================
# model.py  Tank model: frequency and amplitude against codes
# =============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

BAND_BITS = 4
BIAS_BITS = 3

class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------
def code_bits(code, count):
    """Bits of a code, LSB first."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 1 << count):
        raise ModelError(f"code {code!r} is not a {count}-bit code")
    return [(int(code) >> bit) & 1 for bit in range(count)]


def code_from_bits(text):
    """A code written as bits, MSB first as on a schematic (BAND[3:0] = '0001' is 1)."""
    if not re.fullmatch(r"[01]+", text):
        raise ModelError(f"{text!r} is not a string of bits")
    return int(text, 2)


@dataclass
class TailBias:
    """Tail current of one core in A: a base, then a step for each BIAS and BAND bit, LSB first.

    The band bits switch the band-tracking slices of the mirror.
    """
    base: float
    bias_steps: list
    band_steps: list

    def __post_init__(self):
        if len(self.bias_steps) != BIAS_BITS or len(self.band_steps) != BAND_BITS:
            raise ModelError(f"tail bias needs {BIAS_BITS} bias and {BAND_BITS} band steps")
        if not self.base > 0 or any(not step > 0 for step in (*self.bias_steps, *self.band_steps)):
            raise ModelError("tail base and steps must be positive")

    def current(self, bias_code, band):
        return (self.base
                + sum(step * bit for step, bit in zip(self.bias_steps, code_bits(bias_code, BIAS_BITS)))
                + sum(step * bit for step, bit in zip(self.band_steps, code_bits(band, BAND_BITS))))


# -----------------------------------------------------------------------------
# Tank inductor
# -----------------------------------------------------------------------------
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def inductor(text=None):
    """Series inductance and resistance of the differential tank coil, from its subcircuit."""
    if text is None:
        text = (ROOT / "circuits/tank_inductor.sp").read_text()
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    inductors = [fields for fields in lines if fields[0].lower().startswith("l")]
    resistors = [fields for fields in lines if fields[0].lower().startswith("r")]
    if len(inductors) != 1 or len(resistors) != 1:
        raise ModelError(f"tank inductor: {len(inductors)} inductors and {len(resistors)} resistors, "
                         "one each expected")
    inductance, resistance = spice_number(inductors[0][3]), spice_number(resistors[0][3])
    if not (inductance > 0 and resistance > 0):
        raise ModelError(f"tank inductor of {inductance} H and {resistance} ohm")
    return inductance, resistance


# -----------------------------------------------------------------------------
# Tank equations
# -----------------------------------------------------------------------------
def resonance(inductance, resistance, capacitance):
    """Zero-phase frequency in Hz of a series-loss coil across a capacitance.

    The series loss pulls the resonance down by about 1/(2 Q^2), 0.5% at
    Q = 10, so it is kept rather than using 1/sqrt(LC).
    """
    if not (inductance > 0 and capacitance > 0):
        raise ModelError(f"no resonance with {capacitance} F across {inductance} H")
    omega_squared = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if not omega_squared > 0:
        raise ModelError(f"no resonance with {capacitance} F across {inductance} H, {resistance} ohm")
    return math.sqrt(omega_squared) / (2 * math.pi)


def coil_quality(inductance, resistance, frequency):
    return 2 * math.pi * frequency * inductance / resistance


def coil_conductance(inductance, resistance, frequency):
    """Parallel conductance of the coil's series loss, R / (R^2 + (wL)^2)."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def tank_quality(inductance, resistance, capacitance, conductance, frequency):
    """Loaded Q: the tank's susceptance over the coil's and the loads' parallel loss."""
    total = coil_conductance(inductance, resistance, frequency) + conductance
    return 2 * math.pi * frequency * capacitance / total


def quadrature_offset(frequency, coupling, quality):
    """Shift of a QVCO's oscillation off its tank resonance, f0*m/2Q; the sign is the coupling's."""
    return frequency * coupling / (2 * quality)


def quadrature_error(detuning, coupling, quality):
    """Phase error in degrees that a detuning between the two tanks leaves.

    detuning is the relative difference of the tanks' resonances, and the
    error is about 2Q/m times it, with the detuning's sign.
    """
    if not (coupling != 0 and quality > 0):
        raise ModelError(f"no quadrature error with coupling {coupling} and Q {quality}")
    return math.degrees(2 * quality / abs(coupling) * detuning)


def quadrature_sigma(shares):
    """One sigma of the phase error from independent shares, each one sigma in degrees."""
    shares = list(shares)
    if not shares or any(not (math.isfinite(share) and share >= 0) for share in shares):
        raise ModelError(f"shares {shares} are not finite and non-negative")
    return math.sqrt(sum(share ** 2 for share in shares))


# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
@dataclass
class BandBank:
    """Differential capacitance and loss of the bank, all bits off, and each bit's step to on."""
    off_capacitance: float
    off_conductance: float
    bit_capacitance: list
    bit_conductance: list

    def __post_init__(self):
        if len(self.bit_capacitance) != BAND_BITS or len(self.bit_conductance) != BAND_BITS:
            raise ModelError(f"band bank needs {BAND_BITS} bit steps")

    def capacitance(self, band):
        return self.off_capacitance + sum(step * bit for step, bit in zip(self.bit_capacitance,
                                                                         code_bits(band, BAND_BITS)))

    def conductance(self, band):
        return self.off_conductance + sum(step * bit for step, bit in zip(self.bit_conductance,
                                                                         code_bits(band, BAND_BITS)))


@dataclass
class Varactor:
    """Differential capacitance and loss against VTUNE, a row for each drive amplitude.

    Amplitude 0 is the small-signal run. Between amplitudes the values are
    interpolated linearly and beyond the largest they are held.
    """
    vtune: list
    amplitudes: list
    capacitance_table: list
    conductance_table: list

    def __post_init__(self):
        self.vtune = np.asarray(self.vtune, dtype=float)
        self.amplitudes = np.asarray(self.amplitudes, dtype=float)
        self.capacitance_table = np.asarray(self.capacitance_table, dtype=float)
        self.conductance_table = np.asarray(self.conductance_table, dtype=float)
        shape = (len(self.amplitudes), len(self.vtune))
        if self.capacitance_table.shape != shape or self.conductance_table.shape != shape:
            raise ModelError(f"varactor tables of {self.capacitance_table.shape} and "
                             f"{self.conductance_table.shape}, {shape} expected")
        if len(self.vtune) < 2 or np.any(np.diff(self.vtune) <= 0) or np.any(np.diff(self.amplitudes) <= 0):
            raise ModelError("varactor VTUNE and amplitude points must rise")
        if not (np.all(np.isfinite(self.capacitance_table)) and np.all(self.capacitance_table > 0)):
            raise ModelError("varactor capacitance not finite and positive")

    def _lookup(self, table, vtune, amplitude):
        if not self.vtune[0] - 1e-9 <= vtune <= self.vtune[-1] + 1e-9:
            raise ModelError(f"VTUNE {vtune} V outside {self.vtune[0]} to {self.vtune[-1]} V")
        rows = [np.interp(vtune, self.vtune, row) for row in table]
        return float(np.interp(amplitude, self.amplitudes, rows))

    def capacitance(self, vtune, amplitude=0.0):
        return self._lookup(self.capacitance_table, vtune, amplitude)

    def conductance(self, vtune, amplitude=0.0):
        return self._lookup(self.conductance_table, vtune, amplitude)


@dataclass
class Inputs:
    """Differential capacitance and loss that the detector and a buffer pair put on a tank.

    Read at one drive amplitude and held there.
    """
    capacitance: float
    conductance: float


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------
@dataclass
class Model:
    """Oscillation frequency and tank amplitude at one corner and temperature.

    core_capacitance is all that stays on a tank without bank, varactor,
    detector and buffers (core pair, fixed MIM), and coupling is the
    m of the quadrature offset. Both are fitted to the two core-pair runs,
    so m also carries what the core pair adds beyond the coupling (its own
    loss, harmonic shifts). amplitude_gain is the differential peak per
    ampere of tail current and ohm of parallel resistance, the mean of the
    same two runs. That form holds only while the tail current sets the
    swing.
    """
    corner: str
    temperature: float
    inductance: float
    resistance: float
    bank: BandBank
    varactor: Varactor
    core_capacitance: float
    coupling: float
    amplitude_gain: float
    tail: TailBias
    inputs: Inputs = field(default_factory=lambda: Inputs(0.0, 0.0))
    notes: dict = field(default_factory=dict)

    def loads(self, band, vtune, amplitude):
        capacitance = (self.core_capacitance + self.bank.capacitance(band)
                       + self.varactor.capacitance(vtune, amplitude) + self.inputs.capacitance)
        conductance = (self.bank.conductance(band) + self.varactor.conductance(vtune, amplitude)
                       + self.inputs.conductance)
        return capacitance, conductance

    def resonance(self, band, vtune, amplitude):
        capacitance, _ = self.loads(band, vtune, amplitude)
        return resonance(self.inductance, self.resistance, capacitance)

    def quality(self, band, vtune, amplitude):
        capacitance, conductance = self.loads(band, vtune, amplitude)
        frequency = resonance(self.inductance, self.resistance, capacitance)
        return tank_quality(self.inductance, self.resistance, capacitance, conductance, frequency)

    def parallel_resistance(self, band, vtune, amplitude):
        capacitance, conductance = self.loads(band, vtune, amplitude)
        frequency = resonance(self.inductance, self.resistance, capacitance)
        return 1.0 / (coil_conductance(self.inductance, self.resistance, frequency) + conductance)

    def amplitude(self, bias_code, band, vtune):
        """Differential tank peak in volts; two passes, since the loads depend on it."""
        amplitude = 0.0
        for _ in range(2):
            amplitude = (self.amplitude_gain * self.tail.current(bias_code, band)
                         * self.parallel_resistance(band, vtune, amplitude))
        return amplitude

    def frequency(self, band, vtune, bias_code):
        amplitude = self.amplitude(bias_code, band, vtune)
        f0 = self.resonance(band, vtune, amplitude)
        return f0 + quadrature_offset(f0, self.coupling, self.quality(band, vtune, amplitude))

    def quadrature_sensitivity(self, band, vtune, bias_code):
        """Phase error in degrees for 1% of capacitance more on one tank, an estimate.

        1% of capacitance detunes the resonance by 0.5%.
        """
        amplitude = self.amplitude(bias_code, band, vtune)
        return quadrature_error(-0.005, self.coupling, self.quality(band, vtune, amplitude))


class Part:
    """The model as a part on the tester: AMP as the differential tank peak in V, frequency in MHz."""

    def __init__(self, tank):
        self.tank = tank

    def amp(self, band, bias, vtune):
        return self.tank.amplitude(bias, band, vtune)

    def frequency(self, band, bias, vtune):
        return self.tank.frequency(band, vtune, bias) / 1e6


# -----------------------------------------------------------------------------
# Fit of the core pair
# -----------------------------------------------------------------------------
@dataclass
class CoreRun:
    """One core-pair run: the ideal load on each tank and what the tanks did."""
    band: int
    bias_code: int
    capacitance: float
    conductance: float
    frequency: float
    amplitude: float


def fit_core(inductance, resistance, runs):
    """Core capacitance and coupling m that give the frequency of both core-pair runs.

    For a trial core capacitance each run gives its own m; the capacitance
    is bisected until the two agree. The runs must differ in load by at
    least a fifth, or the two unknowns can't be told apart.
    """
    if len(runs) != 2:
        raise ModelError(f"{len(runs)} core-pair runs, two needed")
    low_run, high_run = sorted(runs, key=lambda run: run.capacitance)
    if high_run.capacitance < 1.2 * low_run.capacitance:
        raise ModelError("core-pair loads too close to separate core capacitance from coupling")

    def coupling(run, core):
        capacitance = core + run.capacitance
        f0 = resonance(inductance, resistance, capacitance)
        quality = tank_quality(inductance, resistance, capacitance, run.conductance, f0)
        return (run.frequency / f0 - 1) * 2 * quality

    def mismatch(core):
        return coupling(low_run, core) - coupling(high_run, core)

    # bracket: up to twice what alone resonates at the faster run's frequency
    lower, upper = 1e-15, 1 / (inductance * (2 * math.pi * low_run.frequency) ** 2) * 2
    if mismatch(lower) * mismatch(upper) > 0:
        raise ModelError("core-pair runs give no core capacitance that fits both")
    for _ in range(100):
        middle = (lower + upper) / 2
        if mismatch(lower) * mismatch(middle) <= 0:
            upper = middle
        else:
            lower = middle
    core = (lower + upper) / 2
    return core, coupling(low_run, core)


def fit_amplitude(inductance, resistance, core, runs, tail):
    """Mean differential peak per tail current times parallel resistance over the core-pair runs."""
    gains = []
    for run in runs:
        f0 = resonance(inductance, resistance, core + run.capacitance)
        resistance_parallel = 1.0 / (coil_conductance(inductance, resistance, f0) + run.conductance)
        gains.append(run.amplitude / (tail.current(run.bias_code, run.band) * resistance_parallel))
    return float(np.mean(gains)), gains


# -----------------------------------------------------------------------------
# Agreement with transistors
# -----------------------------------------------------------------------------
def agreement_error(model_frequencies, transistor_frequencies):
    """Largest |f_model - f_transistor| / f_transistor in percent, over matching keys."""
    if not transistor_frequencies:
        raise ModelError("no transistor frequencies")
    if set(model_frequencies) != set(transistor_frequencies):
        missing = sorted(set(model_frequencies) ^ set(transistor_frequencies))
        raise ModelError(f"model and transistor points differ at {missing}")
    errors = []
    for key, reference in transistor_frequencies.items():
        model = model_frequencies[key]
        if not (math.isfinite(model) and math.isfinite(reference) and reference > 0):
            raise ModelError(f"point {key}: model {model}, transistors {reference}")
        errors.append(abs(model - reference) / reference * 100.0)
    return max(errors)
