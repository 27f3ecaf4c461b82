#!/usr/bin/env python3
# =============================================================================
# phase_noise.py  Phase noise at 1 MHz from .noise and the ISF
# =============================================================================

import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import measure, spice  # noqa: E402
from gumtank import phase_noise as pn  # noqa: E402
from gumtank.waves import WaveformError, read_waves  # noqa: E402

CORE_BENCH = ROOT / "benches/core.sp"

# -----------------------------------------------------------------------------
# Injection schedule, one transient of the core bench's circuit
# -----------------------------------------------------------------------------
# The period is read over 32 cycles from 390 ns, once the tanks have settled
# at every corner (280 ns after EN at slow), and the injections are then
# placed at planned phases of it. Each shift is read from crossings 16 to
# 28 ns after its injection, where the I-Q transient it leaves has decayed.
PLAN_FROM    = 390e-9
PLAN_CYCLES  = 32
PLAN_AT      = 445e-9
LEAD         = 25e-9      # last planning crossing to the first injection
SPACING      = 30e-9
STOP         = 1.0e-6
MAX_STEP     = "26p"      # as the whole-circuit benches (run S26)
PHASES       = 16
PHASE_STRIDE = 5          # consecutive injections 112.5 degrees apart
DOUBLED      = (0, 8)     # phase slots repeated with twice the charge
CHARGE       = 8e-15      # C, about 1% of the tank's charge swing
PULSE_WIDTH  = 100e-12    # triangle base
GUARD        = 0.3e-9
SETTLE       = 16e-9
WINDOW       = 12e-9
AMPLITUDE_WINDOW = 150e-9    # settled amplitude before the first injection
PULSE_FLOOR  = 1e-9       # A, below which the injection source is idle

# -----------------------------------------------------------------------------
# Gates and readings
# -----------------------------------------------------------------------------
MAX_LINEARITY  = 0.10                  # doubled charge against single, shift per charge
MAX_PHASE_GAP  = 2 * 2 * math.pi / PHASES
MAX_ISF_ANGLE  = math.radians(60)      # fundamental peak from the rising zero crossing
RESISTOR_BAND  = 0.03                  # poly resistor noise against 4kT/R
RESISTOR_AT    = 10e6
FLICKER_TOP    = 1e6                   # highest frequency of the A + K/f fit
OFFSET         = 1e6
CURVE          = [scale * 10 ** decade for decade in range(4, 7) for scale in (1, 2, 5)] + [1e7]
NOISE_SWEEP    = "dec 10 1k 10g"


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.temperature = float(os.environ["SIGNOFF_TEMP"])
        self.cpu = []

    def simulate(self, name, text):
        """One ngspice run in its own folder; its log, with its CPU time noted."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return spice.run(self.folder / name, name, text)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))

    def cpu_note(self):
        runs = ", ".join(f"{name} {seconds:.1f} s" for name, seconds in self.cpu)
        print(f"ngspice CPU time {sum(seconds for _, seconds in self.cpu):.1f} s ({runs})")


# -----------------------------------------------------------------------------
# Circuit of the core bench
# -----------------------------------------------------------------------------
def core_circuit():
    """Sources, bias block, core pair and lumped tanks of benches/core.sp, up to its analysis.

    The sign-off netlist brings the cells, so the deck's .include lines are
    dropped.
    """
    lines = []
    for line in CORE_BENCH.read_text().splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith(".tran") or word == ".control":
            break
        if word == ".include":
            continue
        lines.append(line)
    names = {line.split()[0].lower() for line in lines if line.split() and not line.startswith("*")}
    missing = {"ven", "xbias", "xcore", "xli", "xci", "xri"} - names
    if missing:
        raise spice.SpiceError(f"{CORE_BENCH.name}: no {', '.join(sorted(missing))}")
    return lines


def enabled(lines):
    """The circuit with EN held high, for an operating point."""
    return [re.sub(r"^ven\s+(\S+)\s+(\S+)\s+.*$", r"ven \1 \2 dc {vdd}", line, flags=re.I) for line in lines]


def tank_copy(lines, node):
    """The I tank's coil, capacitor and loss resistor alone, between node and ground."""
    copy = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() in ("xli", "xci", "xri") and fields[1:3] == ["ip", "in"]:
            copy.append(" ".join([fields[0] + "t", node, "0"] + fields[3:]))
    if len(copy) != 3:
        raise spice.SpiceError(f"{CORE_BENCH.name}: {len(copy)} of the I tank's coil, capacitor and resistor found")
    return copy


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def resistor_deck(header):
    """One rppd and one rhigh, each fed from an ideal current source, read by .noise.

    A single-point sweep leaves no integrated-noise plot, so the spectrum
    stays the current plot.
    """
    return "\n".join([
        "Poly resistor noise check",
        f".include {header}",
        ".options sparse",
        "ia 0 a dc 1u ac 1",
        "ib 0 b dc 1u ac 1",
        "xra a 0 0 rppd w=1u l=8u",
        "xrb b 0 0 rhigh w=0.5u l=7.5u",
        ".control",
        "set num_threads=1",
        "op",
        "let ra = v(a) / 1u",
        "let rb = v(b) / 1u",
        "echo resistor rppd $&ra",
        "echo resistor rhigh $&rb",
        f"noise v(a) ia lin 1 {RESISTOR_AT:g} {RESISTOR_AT:g}",
        "echo density rppd $&onoise_spectrum",
        f"noise v(b) ib lin 1 {RESISTOR_AT:g} {RESISTOR_AT:g}",
        "echo density rhigh $&onoise_spectrum",
        ".endc", ".end"]) + "\n"


def schedule():
    """(phase slot, charge) of each injection in time order."""
    order = [(slot * PHASE_STRIDE) % PHASES for slot in range(PHASES)]
    return [(slot, CHARGE) for slot in order] + [(slot, 2 * CHARGE) for slot in DOUBLED]


def pwl_plan():
    """Vectors from which ngspice builds the injection PWL once it knows the period.

    Each pulse is three PWL points, a triangle. Its time is the base plus a
    whole number of cycles near its slot in the schedule, a planned fraction
    of a cycle, and its place in the triangle.
    """
    slots, phases, shapes, timed, levels = [0, 0], [0, 0], [0, 0], [0, 0], [0, 0]
    for index, (slot, charge) in enumerate(schedule()):
        peak = 2 * charge / PULSE_WIDTH
        for corner, level in ((0.0, 0.0), (0.5, peak), (1.0, 0.0)):
            slots += [index, 0]
            phases += [slot / PHASES, 0]
            shapes += [corner * PULSE_WIDTH, 0]
            timed += [1, 0]
            levels += [0, level]
    return {"slot": slots, "phase": phases, "shape": shapes, "timed": timed, "level": levels}


def transient_deck(header, netlist, circuit):
    """The core bench's circuit with an injection source across the I tank, one transient.

    The transient stops once the period has been read, the injection source
    is given its pulses, and the run resumes. A PWL altered in a paused run
    sets no breakpoints, so the charge is read back from the current that
    the simulator applied.
    """
    plan = pwl_plan()
    control = [
        ".control",
        "set num_threads=1",
        "save v(ip) v(in) v(qp) v(qn) i(vinj)",
        f"stop when time > {PLAN_AT:.9g}",
        f"tran 10p {STOP + 2e-9:.9g} 0 {MAX_STEP}",
        "delete all",
        "let tank = v(ip) - v(in)",
        f"meas tran first when tank=0 rise=1 from={PLAN_FROM:.9g}",
        f"meas tran last when tank=0 rise={PLAN_CYCLES + 1} from={PLAN_FROM:.9g}",
        f"let period = (last - first) / {PLAN_CYCLES}",
        f"let base = last + nint({LEAD:.9g} / period) * period",
    ]
    control += [f"compose {name} values " + " ".join(f"{value:.9g}" for value in values)
                for name, values in plan.items()]
    control += [
        f"let cycles = nint(slot * {SPACING:.9g} / period) + phase",
        f"let points = timed * (base + cycles * period + shape - {PULSE_WIDTH / 2:.9g}) + level",
        "alter @iinj[pwl] = points",
        "echo planned period $&period",
        f"stop when time > {STOP:.9g}",
        "resume",
        "let ip = v(ip)", "let in = v(in)", "let qp = v(qp)", "let qn = v(qn)", "let inj = i(vinj)",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata waves.txt ip in qp qn inj",
        ".endc", ".end",
    ]
    lines = ["Gumtank ISF by charge injection, core pair with lumped tanks at band 8",
             f".include {header}", f".include {netlist}"] + circuit
    lines += ["* injection across the I tank, into ip", "vinj injp ip 0", "iinj in injp pwl(0 0 1 0)"]
    return "\n".join(lines + control) + "\n"


def noise_deck(header, netlist, circuit, frequency):
    """Short-circuit noise current across each tank at the operating point, and the lone tank at f0.

    A 0 V source shorts each tank, and a unit CCVS turns its current into
    the output voltage. The header sets KLU, which stops .noise, so the
    deck sets sparse again.
    """
    lines = ["Gumtank tank noise densities, core pair with lumped tanks at band 8",
             f".include {header}", ".options sparse", f".include {netlist}"] + enabled(circuit)
    lines += ["* tank shorts, read as 1 V/A",
              "vsi ip in 0", "vsq qp qn 0", "hsi oi 0 vsi 1", "hsq oq 0 vsq 1",
              "iti in ip dc 0 ac 1",
              "* the lumped tank alone, and its coil alone",
              "itk 0 tk dc 0 ac 1"] + tank_copy(circuit, "tk")
    lines += ["itl 0 tl dc 0 ac 1", "xlcoil tl 0 tank_inductor"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames",
        "op",
        f"noise v(oi) iti {NOISE_SWEEP}",
        "setplot previous",
        "wrdata density_i.txt onoise_spectrum",
        f"noise v(oq) iti {NOISE_SWEEP}",
        "setplot previous",
        "wrdata density_q.txt onoise_spectrum",
        f"ac lin 1 {frequency:.9g} {frequency:.9g}",
        "let conductance = real(1 / v(tk))",
        "let reactance = imag(v(tl))",
        "echo tank admittance $&conductance $&reactance",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def echoed(log, key):
    """Numbers of the log's 'key word number...' lines, by word."""
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0] == key:
            try:
                values[fields[1]] = [float(field) for field in fields[2:]]
            except ValueError:
                raise pn.DensityError(f"unreadable line '{line}'") from None
    return values


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def resistor_check(bench):
    """rppd and rhigh must give 4kT/R in .noise, or no estimate resting on them stands."""
    log = bench.simulate("resistors", resistor_deck(bench.header))
    resistances, densities = echoed(log, "resistor"), echoed(log, "density")
    print(f"poly resistor noise at {RESISTOR_AT / 1e6:g} MHz, .noise against 4kT/R")
    for kind in ("rppd", "rhigh"):
        if kind not in resistances or kind not in densities:
            raise pn.DensityError(f"resistor check printed no {kind} figure")
        resistance, density = resistances[kind][0], densities[kind][0] ** 2
        expected = pn.thermal_density(resistance, bench.temperature) * resistance ** 2
        print(f"  {kind:5s} {resistance:9.1f} ohm {density:10.4e} V2/Hz, 4kTR {expected:10.4e}, "
              f"ratio {density / expected:.4f}")
        if abs(density / expected - 1) > RESISTOR_BAND:
            raise measure.NoFigure(f"{kind} noise is {density / expected:.3f} of 4kT/R in .noise")


def injections(waves):
    """Charge and centre time of each injection pulse read back from the run."""
    time, current = waves["time"], waves["inj"]
    spans = pn.pulses(time, current, PULSE_FLOOR)
    if len(spans) != len(schedule()):
        raise measure.NoFigure(f"{len(spans)} injection pulses in the record, {len(schedule())} planned")
    return [(pn.pulse_charge(time[first:last], current[first:last]),
             pn.pulse_centre(time[first:last], current[first:last])) for first, last in spans]


def isf_run(bench, circuit):
    """ISF points of the I tank from one transient, with the tank's state before the injections."""
    log = bench.simulate("isf", transient_deck(bench.header, bench.netlist, circuit))
    waves = read_waves(bench.folder / "isf" / "waves.txt", ["ip", "in", "qp", "qn", "inj"])
    planned = echoed(log, "planned").get("period")
    if planned is None:
        raise measure.NoFigure("the run printed no planned period")
    pulses = injections(waves)
    time = waves["time"]
    tanks = [waves[name] for name in ("ip", "in", "qp", "qn")]
    amplitude_i, amplitude_q, frequency = pn.settled_tank(time, *tanks, pulses[0][1] - GUARD, AMPLITUDE_WINDOW)

    # the injections must leave the oscillation settled
    pn.settled_tank(time, *tanks, time[-1], time[-1] - pulses[0][1] + GUARD)

    rising, falling = pn.zero_crossings(time, waves["ip"], waves["in"])
    rising_q, falling_q = pn.zero_crossings(time, waves["qp"], waves["qn"])
    families = [rising, falling, rising_q, falling_q]
    points = []
    for (slot, _), (charge, centre) in zip(schedule(), pulses):
        fit = pn.crossing_step(families, centre, GUARD, SETTLE, WINDOW)
        points.append({"slot": slot, "charge": charge, "time": centre,
                       "phase": pn.injection_phase(centre, fit["reference"], fit["period"]),
                       "shift": pn.phase_shift(fit["step"], fit["period"]), "residual": fit["residual"]})
    return {"points": points, "amp_i": amplitude_i, "amp_q": amplitude_q, "freq": frequency,
            "planned_period": planned[0]}


def densities(bench, circuit, frequency):
    """Short-circuit noise densities of both tanks, and the lone tank's admittance at f0."""
    log = bench.simulate("noise", noise_deck(bench.header, bench.netlist, circuit, frequency))
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise pn.DensityError("the noise run did not use the sparse solver")
    tank = echoed(log, "tank").get("admittance")
    if tank is None or len(tank) != 2:
        raise pn.DensityError("the noise run printed no tank admittance")
    conductance, reactance = tank
    if not (conductance > 0 and reactance > 0):
        raise measure.NoFigure(f"tank conductance {conductance} S, coil reactance {reactance} ohm")
    spectra = {name: pn.read_density(bench.folder / "noise" / f"density_{name}.txt") for name in ("i", "q")}
    return spectra, 1 / conductance, reactance / (2 * math.pi * frequency)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def main():
    bench = Bench()
    try:
        estimate(bench)
    except (measure.MeasureError, WaveformError, spice.SpiceError) as error:
        bench.cpu_note()
        print(f"phase_noise: no figure: {error}", file=sys.stderr)
        sys.exit(1)


def isf_table(points, charge_swing):
    """ISF of every injection, the linearity of the doubled ones, and rms and DC of the single ones."""
    for point in points:
        point["isf"] = pn.isf(point["shift"], point["charge"], charge_swing)
    print("ISF of the I tank, charge injected across it (into ip), model estimate")
    print(f"{'inject ns':>9s} {'phase deg':>9s} {'charge fC':>9s} {'shift mrad':>10s} {'fit ps':>6s} {'ISF':>8s}")
    for point in points:
        print(f"{point['time'] * 1e9:9.3f} {math.degrees(point['phase']):9.2f} {point['charge'] * 1e15:9.3f} "
              f"{point['shift'] * 1e3:10.4f} {point['residual'] * 1e12:6.3f} {point['isf']:8.4f}")

    singles = points[:PHASES]
    phases, values = [point["phase"] for point in singles], [point["isf"] for point in singles]
    gamma_rms, gamma_dc = pn.isf_rms(phases, values), pn.isf_dc(phases, values)
    fundamental, angle = pn.isf_fundamental(phases, values)
    gap = pn.largest_phase_gap(phases)
    print(f"ISF rms {gamma_rms:.4f}, DC {gamma_dc:+.5f}, fundamental {fundamental:.4f} peaking at "
          f"{math.degrees(angle):+.1f} deg, widest phase gap {math.degrees(gap):.1f} deg")

    # doubled charge
    for double in points[PHASES:]:
        single = next(point for point in singles if point["slot"] == double["slot"])
        ratio = pn.linearity(single["isf"], double["isf"])
        print(f"doubled charge at {math.degrees(single['phase']):.1f} deg: shift {single['shift'] * 1e3:+.4f} to "
              f"{double['shift'] * 1e3:+.4f} mrad for {double['charge'] / single['charge']:.3f}x the charge, "
              f"ISF ratio {ratio:.4f}")
        if abs(ratio - 1) > MAX_LINEARITY:
            raise measure.NoFigure(f"phase shift is not linear in the charge at {math.degrees(single['phase']):.1f} "
                                   f"deg (ISF ratio {ratio:.3f})")
    if gap > MAX_PHASE_GAP:
        raise measure.NoFigure(f"injection phases leave a gap of {math.degrees(gap):.1f} deg")
    if abs(angle) > MAX_ISF_ANGLE:
        raise measure.NoFigure(f"ISF fundamental peaks {math.degrees(angle):+.1f} deg from the rising zero "
                               "crossing, where charge into ip must advance the phase")
    for point in singles:
        print(f"isf {math.degrees(point['phase']):.2f} {point['isf']:.5f}")
    return gamma_rms, gamma_dc


def density_table(spectra, frequency):
    """White density at the carrier and flicker coefficient of each tank."""
    print(f"short-circuit noise current across each tank, operating point, .noise with sparse ({NOISE_SWEEP})")
    print(f"{'f Hz':>10s} {'I A2/Hz':>11s} {'Q A2/Hz':>11s}")
    for point in (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10):
        print(f"{point:10.0e} " + " ".join(f"{pn.density_at(*spectra[name], point):11.4e}" for name in ("i", "q")))
    white, flicker = {}, {}
    for name in ("i", "q"):
        white[name] = pn.density_at(*spectra[name], frequency)
        floor, flicker[name] = pn.flicker_fit(*spectra[name], FLICKER_TOP)
        print(f"{name.upper()} tank: white {white[name]:.4e} A2/Hz ({math.sqrt(white[name]) * 1e12:.3f} pA/rtHz) "
              f"at {frequency / 1e6:.1f} MHz; below {FLICKER_TOP / 1e6:g} MHz {floor:.4e} + "
              f"{flicker[name]:.4e}/f A2/Hz, 1/f corner against the white density "
              f"{pn.flicker_corner(flicker[name], white[name]) / 1e6:.3f} MHz")
    return white, flicker


def estimate(bench):
    circuit = core_circuit()
    resistor_check(bench)
    run = isf_run(bench, circuit)
    frequency = run["freq"]
    spectra, resistance, inductance = densities(bench, circuit, frequency)
    bench.cpu_note()

    # tank
    capacitance = pn.tank_capacitance(frequency, inductance)
    charge_swing = pn.tank_charge(capacitance, run["amp_i"])
    print(f"model estimate, core pair with lumped tanks, band 8, bias 4, {os.environ['SIGNOFF_CORNER']}")
    print(f"oscillation {frequency / 1e6:.3f} MHz (period planned from {1e-6 / run['planned_period']:.3f} MHz), "
          f"I tank {run['amp_i'] * 1e3:.1f} mV, Q tank {run['amp_q'] * 1e3:.1f} mV differential peak")
    print(f"tank: coil {inductance * 1e9:.2f} nH, C = 1/(w0^2 L) {capacitance * 1e12:.3f} pF, "
          f"q_max = C V {charge_swing * 1e12:.4f} pC, R_p {resistance:.1f} ohm (lumped tank alone)")

    gamma_rms, gamma_dc = isf_table(run["points"], charge_swing)
    white, flicker = density_table(spectra, frequency)

    # Each tank's noise goes through the I tank's ISF, since the Q tank's is its image.
    def isf_estimate(offset):
        return sum(pn.white_phase_noise(gamma_rms, white[name], charge_swing, offset)
                   + pn.flicker_phase_noise(gamma_dc, flicker[name], charge_swing, offset) for name in ("i", "q"))

    white_part = sum(pn.white_phase_noise(gamma_rms, white[name], charge_swing, OFFSET) for name in ("i", "q"))
    estimate_1mhz = pn.dbc(isf_estimate(OFFSET))

    # Leeson, both tanks
    factor = pn.noise_factor((white["i"] + white["q"]) / 2, resistance, bench.temperature)
    amplitude = (run["amp_i"] + run["amp_q"]) / 2
    power = 2 * pn.signal_power(amplitude, resistance)
    quality = pn.tank_q(resistance, inductance, frequency)
    leeson_1mhz = pn.dbc(pn.leeson(factor, power, quality, frequency, OFFSET, bench.temperature))
    print(f"Leeson, both tanks: Q {quality:.2f}, signal power {power * 1e6:.1f} uW at {amplitude * 1e3:.1f} mV, "
          f"noise factor {factor:.2f} against the lumped tank's loss, no flicker term")
    print(f"at {OFFSET / 1e6:g} MHz, model estimate: ISF {estimate_1mhz:.2f} dBc/Hz "
          f"(white part {pn.dbc(white_part):.2f}), Leeson {leeson_1mhz:.2f} dBc/Hz, "
          f"difference {estimate_1mhz - leeson_1mhz:+.2f} dB")

    for offset in CURVE:
        print(f"pn_curve {offset:.0f} {pn.dbc(isf_estimate(offset)):.2f}")
    print(f"pn_1mhz_dbc = {estimate_1mhz:.2f}")


if __name__ == "__main__":
    main()
