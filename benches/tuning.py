#!/usr/bin/env python3
# =============================================================================
# tuning.py  Bias trim from AMP, then every band's fine range
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import block_runs, measure, model, spice, trim  # noqa: E402
from gumtank.waves import WaveformError, read_waves  # noqa: E402

# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------
TRIM_BAND     = 15
TRIM_VTUNE    = 1.0       # band 15 at the top of VTUNE is the lowest frequency, so the weakest tank
TRIM_TARGET   = 0.310     # V at AMP, differential peak
BIAS_CODES    = 8
REACH_CODE    = 7
BAND_CODES    = 16
FINE_ENDS     = (0.2, 1.0)

# -----------------------------------------------------------------------------
# Timing, from the EN edge; a read is the last window of its step
# -----------------------------------------------------------------------------
# AMP settles last after EN, within 392 ns at slow (the tanks 280 ns), so the
# first trim read ends 500 ns after EN; after a bias step AMP needs 105 ns.
# The band sweep starts from the trimmed read, so its first step is already
# clear of the slow tail that the tanks carry from EN at fast.
ENABLE_AT     = 20e-9
TRIM_FIRST    = 500e-9    # EN to the end of the bias 0 read
TRIM_STEP     = 200e-9
READ_WINDOW   = 40e-9
BAND_READ     = 20e-9     # 18 cycles or more, for the 0.1% frequency band

# A band step dips the tank amplitude, which then recovers with about 22 ns
# as the tail slices follow through the mirror, so the tanks take 30 to 53 ns
# to come within 1% when a bit turns on (53 ns at fast, VTUNE 1.0 V). Every
# unit of bank capacitance that turns off adds about 11 ns, because its
# switch is lossy until the pull-ups have raised its middle nodes (110 ns at
# slow into band 8, where seven units turn off).
BAND_SETTLE   = 65e-9
UNIT_OFF      = 11e-9
VTUNE_SETTLE  = 160e-9    # VTUNE and the varactor gates recover through 10 and 5 kohm
EDGE          = 200e-12
MAX_STEP      = "26p"    # as the quadrature deck
STROBE        = 1e-12     # stop pulse after each trim read
SWITCH_DELAY  = 10e-12    # codes change after the stop that follows a read
STOP_SLACK    = 1e-9      # a stopped run may end this far past its last read
TIME_ROUNDING = 1e-12     # between a time here and the same time printed into a deck

# The trimmed codes on transistors: VTUNE 0.2 V read where the trim's first
# read ends, then 1.0 V after the VTUNE settling. A read ending 400 ns after EN
# gave no figure at slow, because the settling fit then reaches back to
# before the tanks start. The model's block runs hold the core pair at the
# nominal bias code.
CONFIRM_FIRST = TRIM_FIRST
MODEL_BIAS    = 4

# -----------------------------------------------------------------------------
# Settling of a read point, as a fraction of its settled value
# -----------------------------------------------------------------------------
SETTLE_AMPLITUDE = 0.01
SETTLE_FREQUENCY = 1e-3
SETTLE_AMP_PIN   = 0.01
SETTLE_LIMITS    = {"AMP": SETTLE_AMP_PIN, "I": SETTLE_AMPLITUDE, "Q": SETTLE_AMPLITUDE, "f": SETTLE_FREQUENCY}
SETTLE_SPACING   = 150e-9    # longest spacing of the settling fit, a third of a step at most


class Run:
    """One transient: the times at which its reads end.

    A read is the last window of its step. The first step starts at EN, and
    each later one where the read before it ends.
    """

    def __init__(self, name, ends, windows):
        self.name, self.ends, self.windows = name, list(ends), list(windows)
        self.count = len(self.ends)
        if len(self.windows) != self.count:
            raise ValueError(f"{len(self.windows)} read windows for {self.count} reads")

    def read_end(self, index):
        return self.ends[index]

    def change(self, index):
        return ENABLE_AT if index == 0 else self.ends[index - 1]

    def end(self):
        return self.ends[-1]


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def trim_ends():
    return [ENABLE_AT + TRIM_FIRST + code * TRIM_STEP for code in range(BIAS_CODES)]


# Every band at each end of VTUNE after the trim, which leaves band 15 at
# VTUNE 1.0 V read. The bands are read upwards only: at slow, reading them
# downwards left the amplitude creeping by 0.7% over 70 ns after a step.
LOW, HIGH = FINE_ENDS
SWEEP = ([(band, HIGH) for band in range(TRIM_BAND)] + [(TRIM_BAND - 1, LOW), (TRIM_BAND, LOW)]
         + [(band, LOW) for band in range(TRIM_BAND - 1)])


def step_length(previous, point):
    """Settling, then the read, from one band and VTUNE point to the next."""
    (band_before, vtune_before), (band, vtune) = previous, point
    settle = 0.0
    if band != band_before:
        settle = BAND_SETTLE + UNIT_OFF * (band_before & ~band)
    if vtune != vtune_before:
        settle = max(settle, VTUNE_SETTLE)
    return settle + BAND_READ


def sweep_ends(start):
    """Read ends of the sweep after a trim read that ends at start."""
    ends, time, previous = [], start, (TRIM_BAND, TRIM_VTUNE)
    for point in SWEEP:
        time += step_length(previous, point)
        ends.append(time)
        previous = point
    return ends


def pwl_points(levels):
    """PWL time and level pairs for a staircase of (switch time, level), with real edges."""
    (_, level), *changes = drop_repeats(levels)
    points = [(0.0, level)]
    for switch, new_level in changes:
        points += [(switch + SWITCH_DELAY, level), (switch + SWITCH_DELAY + EDGE, new_level)]
        level = new_level
    if len(points) == 1:
        points.append((1.0, level))
    return points


def pwl(levels):
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in pwl_points(levels)) + ")"


def pwl_vector(levels):
    return "[ " + " ".join(f"{time:.9e} {level:.6g}" for time, level in pwl_points(levels)) + " ]"


def strobe_points(times):
    """A 1 ps stop pulse after each time."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + STROBE, 1.0), (time + 2 * STROBE, 0.0)]
    return points


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def deck(vdd, bias_levels, band_levels, vtune_levels, control):
    """One transient with the codes and VTUNE stepped as a tester would.

    Each levels list holds (switch time, level) pairs, the first at time 0.
    """
    gumtank = spice.top_level()
    lines = [
        "Gumtank tuning run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        gumtank,
        "vdd vdd 0 {vdd}",
        *spice.REFERENCE,
        f"ven enx 0 pulse(0 {{vdd}} {ENABLE_AT} {EDGE} {EDGE} 1 2)", "ren enx en 1k",
    ]
    for bit in range(4):
        lines += [f"vk{bit} k{bit} 0 {pwl(code_levels(band_levels, bit, 4, vdd))}", f"rk{bit} k{bit} band{bit} 1k"]
    for bit in range(3):
        lines += [f"vt{bit} t{bit} 0 {pwl(code_levels(bias_levels, bit, 3, vdd))}", f"rt{bit} t{bit} bias{bit} 1k"]
    lines += [f"vtn vtx 0 {pwl(vtune_levels)}", "rtn vtx vtune 10k"]
    lines += ["xdut vdd 0 en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn gumtank",
              "ramp amp 0 1meg", "camp amp 0 10p"]
    for output in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"xm{output} 0 {output} 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u",
                  f"xw{output} {output} 0 cparasitic c=15f"]
    lines += control["lines"]

    saved = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(amp)"
    body = [".control", "set num_threads=1", f"save {saved}" + control["save"]] + control["commands"]
    body += ["let ip = v(xdut.ip)", "let in = v(xdut.in)", "let qp = v(xdut.qp)", "let qn = v(xdut.qn)",
             "let amp = v(amp)", "set wr_singlescale", "set wr_vecnames",
             "wrdata waves.txt ip in qp qn amp", ".endc", ".end"]
    return "\n".join(lines + body) + "\n"


def code_levels(levels, bit, count, vdd):
    return [(time, vdd * bits(code, count)[bit]) for time, code in levels]


def resume_until(target):
    """Control lines that resume the stopped transient until it has passed target, a time or a vector."""
    return [
        "let last = time[length(time) - 1]",
        "let tries = 0",
        f"while (last lt {target}) and (tries lt 1000)",
        "  resume",
        "  let last = time[length(time) - 1]",
        "  let tries = tries + 1",
        "end",
    ]


def trim_and_sweep_control(vdd):
    """Stop after each trim read; at the first code whose AMP meets the target, sweep the bands.

    A strobe pulse after each read stops the transient. ngspice averages AMP
    over the read window, and while the target is not met resumes into the
    next code. Once it is met, the sources are given the sweep that follows
    that read, and the strobe a last pulse where the sweep ends. The bench
    checks the stop and the sweep against its own readings afterwards.
    """
    ends = trim_ends()
    stop_after = sweep_ends(ends[-1])[-1]
    commands = [
        "stop when v(strobe) gt 0.5",
        f"tran 10p {stop_after:.9g} 0 {MAX_STEP}",
        "compose ends values " + " ".join(f"{end:.9g}" for end in ends),
        "let code = 0",
        "let met = 0",
        f"while code < {BIAS_CODES}",
        "  let until = ends[code]",
        f"  let from = until - {READ_WINDOW:.9g}",
    ]
    commands += ["  " + line for line in resume_until("until")]
    commands += [
        "  meas tran reading avg v(amp) from=$&from to=$&until",
        "  echo trim read $&code AMP $&reading",
        f"  if reading ge {TRIM_TARGET}",
        "    let met = 1",
        "    break",
        "  end",
        "  let code = code + 1",
        "end",
    ]
    for code in range(BIAS_CODES):
        bias, band, vtune, sweep = sweep_levels(code)
        commands += [f"if (met eq 1) and (code eq {code})"]
        for bit in range(4):
            commands.append(f"  alter @vk{bit}[pwl] = {pwl_vector(code_levels(band, bit, 4, vdd))}")
        for bit in range(3):
            commands.append(f"  alter @vt{bit}[pwl] = {pwl_vector(code_levels(bias, bit, 3, vdd))}")
        commands.append(f"  alter @vtn[pwl] = {pwl_vector(vtune)}")
        commands.append("  alter @vstrobe[pwl] = [ " + " ".join(
            f"{time:.9e} {level:g}" for time, level in strobe_points([sweep[-1]])) + " ]")
        commands += ["  " + line for line in resume_until(f"{sweep[-1]:.9g}")]
        commands += ["end"]
    strobe = "vstrobe strobe 0 pwl(" + " ".join(
        f"{time:.9g} {level:g}" for time, level in strobe_points(ends[:-1])) + ")"
    return {"lines": [strobe, "rstrobe strobe 0 1meg"], "save": " v(strobe)", "commands": commands}


def trim_levels():
    """Bias codes 0 to 7 a trim step each, at band 15 and VTUNE 1.0 V."""
    ends = trim_ends()
    bias = [(0.0, 0)] + [(end, code + 1) for code, end in enumerate(ends[:-1])]
    return bias, [(0.0, TRIM_BAND)], [(0.0, TRIM_VTUNE)]


def sweep_levels(code):
    """Sources held at the trimmed bias code, with the band sweep after its read; the read ends."""
    start = trim_ends()[code]
    sweep = sweep_ends(start)
    bias, _, _ = trim_levels()
    bias = [level for level in bias if level[0] < start - TIME_ROUNDING]
    switches = [start] + sweep[:-1]
    band = [(0.0, TRIM_BAND)] + [(switch, point[0]) for switch, point in zip(switches, SWEEP)]
    vtune = [(0.0, TRIM_VTUNE)] + [(switch, point[1]) for switch, point in zip(switches, SWEEP)]
    return bias, band, vtune, sweep


def drop_repeats(levels):
    kept = [levels[0]]
    for time, level in levels[1:]:
        if level != kept[-1][1]:
            kept.append((time, level))
    return kept


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def start(name, text):
    """One ngspice run started in a folder of its own under the bench's folder."""
    return spice.start(Path(os.environ["SIGNOFF_DIR"]) / name, name, text)


def collect(job):
    """Waveforms of a started run, once it has ended."""
    spice.finish(job)
    return read_waves(job[1] / "waves.txt", ["time", "ip", "in", "qp", "qn", "amp"])


def simulate(name, text):
    return collect(start(name, text))


def calibrate_model(vdd, beside=None):
    """The tank model from block runs at this corner; a run started beside it ends if they fail."""
    try:
        return block_runs.calibrate_here(vdd, MODEL_BIAS)
    except Exception:
        if beside is not None and beside[2].poll() is None:
            beside[2].kill()
        raise


# -----------------------------------------------------------------------------
# Read points
# -----------------------------------------------------------------------------
def read_point(waves, run, index, gated):
    """What one step's read window gives, with the settling time of each quantity.

    Each quantity's settled value is extrapolated from the end of its step,
    so a slow tail that still moves by less than its band inside the window
    is seen too. A quantity in gated that is not within its band of the
    settled value when the read window opens gives no figure.
    """
    time = waves["time"]
    end = run.read_end(index)
    start = end - run.windows[index]
    change = run.change(index)
    if time[-1] < end - TIME_ROUNDING:
        raise measure.NoFigure(f"record ends at {time[-1] * 1e9:.3f} ns, before the read at {end * 1e9:.3f} ns")
    end = min(end, time[-1])

    window = (time > start) & (time <= end)
    part = {name: values[window] for name, values in waves.items()}
    reading = measure.tank_reading(part["time"], part["ip"], part["in"], part["qp"], part["qn"],
                                   run.windows[index] - 2e-9)
    reading["amp"] = measure.window_mean(time, waves["amp"], start, end)

    step = (time >= change) & (time <= end)
    ip, in_, qp, qn, amp = (waves[name][step] for name in ("ip", "in", "qp", "qn", "amp"))
    series = {"AMP": measure.cycle_means(time[step], amp, ip, in_),
              "I":   measure.cycle_amplitudes(time[step], ip, in_),
              "Q":   measure.cycle_amplitudes(time[step], qp, qn),
              "f":   measure.cycle_frequencies(time[step], ip, in_)}
    spacing = min((end - change) / 3, SETTLE_SPACING)
    settle = {}
    for name, (stamps, values) in series.items():
        final, tau = measure.settled_value(stamps, values, end, spacing)
        settle[name] = measure.settle_time(stamps, values, change, final, SETTLE_LIMITS[name], tau)
        if name in gated and settle[name] > start - change:
            read = values[stamps > start].mean()
            raise measure.NoFigure(f"{name} reads {read / final - 1:+.2%} off its settled value (time constant "
                                   f"{tau * 1e9:.0f} ns) and needs {settle[name] * 1e9:.0f} ns after the step "
                                   f"to come within {SETTLE_LIMITS[name]:.1%}, but the read opens at "
                                   f"{(start - change) * 1e9:.0f} ns")
    return reading, settle


SETTLE_HEADER = f"{'settled ns:':>12s} {'AMP':>5s} {'I':>5s} {'Q':>5s} {'f':>5s}"


def settle_text(settle):
    return f"{'':12s} " + " ".join(f"{settle[name] * 1e9:5.0f}" for name in ("AMP", "I", "Q", "f"))


def settle_summary(what, settles, run, gated):
    """Longest settling after EN (the first read) and a step (the others), and the least slack."""
    def longest(chosen):
        return ", ".join(f"{name} {max(settle[name] for settle in chosen) * 1e9:.0f}" for name in ("AMP", "I", "Q", "f"))

    first = {index: settle for index, settle in settles.items() if index == 0}
    stepped = [settle for index, settle in settles.items() if index != 0]
    if first:
        print(f"longest settling, {what}, after EN: {longest(first.values())} ns "
              f"(read ends {(run.read_end(0) - ENABLE_AT) * 1e9:.0f} ns after EN)")
    if stepped:
        print(f"longest settling, {what}, after a step: {longest(stepped)} ns")

    # slack of the gated quantities: read opening less settling
    slack = {index: run.read_end(index) - run.windows[index] - run.change(index)
             - max(settle[name] for name in gated) for index, settle in settles.items()}
    if slack:
        index = min(slack, key=slack.get)
        print(f"least slack, {what}: {slack[index] * 1e9:.0f} ns at read {index}")


# -----------------------------------------------------------------------------
# Trim, then the bands, in one transient
# -----------------------------------------------------------------------------
def trim_reads(waves, run, table_rows):
    """Trim reads up to where the record ends; the first code whose AMP meets the target."""
    print(f"trim at band {TRIM_BAND}, VTUNE {TRIM_VTUNE} V")
    print(f"{'bias':>4s} {'AMP mV':>7s} {'I mV':>6s} {'Q mV':>6s} {'error %':>7s} {'tank deg':>8s} {SETTLE_HEADER}")
    errors, settles, failures, chosen = [], {}, [], None
    for code in range(BIAS_CODES):
        if waves["time"][-1] < run.read_end(code) - TIME_ROUNDING:
            break
        try:
            reading, settles[code] = read_point(waves, run, code, gated=("AMP", "I", "Q"))
            error = measure.detector_error(reading["amp"], reading["amp_i"])
        except measure.MeasureError as problem:
            failures.append(f"trim, bias {code}: {problem}")
            print(f"{code:4d} no reading: {problem}")
            continue
        errors.append(error)
        table_rows[code] = reading
        print(f"{code:4d} {reading['amp'] * 1e3:7.1f} {reading['amp_i'] * 1e3:6.1f} {reading['amp_q'] * 1e3:6.1f} "
              f"{error:+7.2f} {reading['tank_deg']:8.3f} {settle_text(settles[code])}")
        if reading["amp"] >= TRIM_TARGET:
            chosen = code
            break
    if settles:
        settle_summary("trim", settles, run, ("AMP", "I", "Q"))
    if chosen is None and not failures:
        failures.append(f"AMP short of {TRIM_TARGET * 1e3:.0f} mV at bias code {BIAS_CODES - 1}, the part is rejected")
    return chosen, errors, failures


def trim_and_sweep_deck(vdd):
    bias, band, vtune = trim_levels()
    return deck(vdd, bias, band, vtune, trim_and_sweep_control(vdd))


def trim_and_sweep(waves):
    """The trim, then every band at both VTUNE ends from the trimmed code, read from one transient."""
    ends = trim_ends()
    trim_run = Run("trim", ends, [READ_WINDOW] * BIAS_CODES)
    readings = {}
    code, errors, failures = trim_reads(waves, trim_run, readings)
    if failures:
        return code, errors, None, None, failures

    # The record must end right after the sweep that follows the trimmed read.
    sweep = sweep_ends(ends[code])
    ended = waves["time"][-1]
    if not sweep[-1] - TIME_ROUNDING <= ended <= sweep[-1] + STOP_SLACK:
        failures.append(f"tuning: the transient ends at {ended * 1e9:.1f} ns, but the sweep after the "
                        f"bias {code} read ends at {sweep[-1] * 1e9:.1f} ns")
        return code, errors, None, None, failures

    # band 15 at VTUNE 1.0 V is the trimmed read itself
    run = Run("bands", ends[:code + 1] + sweep, [READ_WINDOW] * (code + 1) + [BAND_READ] * len(sweep))
    points = [(TRIM_BAND, TRIM_VTUNE)] + SWEEP
    table, settles = {}, {}
    for offset, point in enumerate(points):
        index = code + offset
        try:
            table[point], settles[index] = read_point(waves, run, index, gated=("I", "Q", "f"))
        except measure.MeasureError as problem:
            failures.append(f"bands, band {point[0]}, VTUNE {point[1]} V: {problem}")
    return code, errors, (table, settles, run, points), ends, failures


def fail(failures):
    for failure in failures:
        print(f"tuning: no figure: {failure}", file=sys.stderr)
    sys.exit(1)


def sweep(vdd):
    job = start("tuning", trim_and_sweep_deck(vdd))
    tank = calibrate_model(vdd, beside=job)
    code, errors, result, _, failures = trim_and_sweep(collect(job))
    spice.cpu_note()
    if result is None:
        fail(failures)
    print(f"trimmed bias code {code}")
    print(f"detector error over {len(errors)} trim reads: {', '.join(f'{error:+.2f}' for error in errors)} %")

    table, settles, run, points = result
    print(f"{'band':>4s} {'VTUNE':>5s} {'MHz':>9s} {'I mV':>6s} {'Q mV':>6s} {'tank deg':>8s} {SETTLE_HEADER}")
    for offset, point in enumerate(points):
        if point in table:
            reading = table[point]
            print(f"{point[0]:4d} {point[1]:5.1f} {reading['freq_mhz']:9.3f} {reading['amp_i'] * 1e3:6.1f} "
                  f"{reading['amp_q'] * 1e3:6.1f} {reading['tank_deg']:8.3f} {settle_text(settles[code + offset])}")
    print(f"sweep of {len(points)} points, {(run.end() - run.read_end(code)) * 1e9:.0f} ns after the trimmed read")
    swept = {index: settle for index, settle in settles.items() if index > code}
    if swept:
        settle_summary("bands", swept, run, ("I", "Q", "f"))
    if failures:
        fail(failures)

    ranges = [(table[band, FINE_ENDS[0]]["freq_mhz"], table[band, FINE_ENDS[1]]["freq_mhz"])
              for band in range(BAND_CODES)]
    ratios = measure.fine_range_ratios(ranges)
    print(f"{'band':>4s} {'fine MHz':>8s} {'LSB':>6s}")
    for band, ((at_low, at_high), ratio) in enumerate(zip(ranges, ratios)):
        print(f"{band:4d} {at_low - at_high:8.3f} {ratio:6.3f}")
    model_error = compare_model(tank, table, code)

    amplitudes = [reading["amp_i"] for reading in table.values()]
    print(f"cover_margin_mhz = {measure.cover_margin(ranges):.2f}")
    print(f"tuning_fall_mhz = {measure.tuning_fall(ranges):.2f}")
    print(f"fine_range_lsb = {measure.fine_range_lsb(ranges):.3f}")
    print(f"detector_error_pct = {measure.largest_magnitude(errors):.2f}")
    print(f"amp_spread = {measure.amplitude_spread(amplitudes):.3f}")
    print(f"model_error_pct = {model_error:.3f}")
    for point in sorted(table):
        print(f"amp_mv = {table[point]['amp_i'] * 1e3:.1f}")
        print(f"amp_mv = {table[point]['amp_q'] * 1e3:.1f}")


def compare_model(tank, table, code):
    """Model against transistors at the trimmed code, every band at both VTUNE ends; the largest error in %."""
    predicted = {point: tank.frequency(point[0], point[1], code) / 1e6 for point in table}
    measured = {point: reading["freq_mhz"] for point, reading in table.items()}
    print(f"model against transistors at bias code {code} (model estimate from block runs at this corner)")
    print(f"{'band':>4s} {'VTUNE':>5s} {'model MHz':>9s} {'MHz':>9s} {'error %':>7s} {'model mV':>8s} {'I mV':>6s}")
    for point in sorted(table):
        error = (predicted[point] / measured[point] - 1) * 100
        print(f"{point[0]:4d} {point[1]:5.1f} {predicted[point]:9.3f} {measured[point]:9.3f} {error:+7.3f} "
              f"{tank.amplitude(code, point[0], point[1]) * 1e3:8.1f} {table[point]['amp_i'] * 1e3:6.1f}")
    for band in range(BAND_CODES):
        for vtune in block_runs.VTUNE_POINTS:
            print(f"model_curve {band} {vtune:.2f} {tank.frequency(band, vtune, code) / 1e6:.3f}")
    return model.agreement_error(predicted, measured)


def confirm(vdd):
    """The trim on the model, then its codes on the whole circuit at both VTUNE ends."""
    tank = calibrate_model(vdd)
    result = trim.trim(model.Part(tank))
    print("trim on the model (model estimate from block runs at this corner)")
    for question in result.log:
        print(f"  {question}")
    print(f"codes from the model: band {result.band}, bias {result.bias}, model margin {result.margin_mhz:.3f} MHz")

    ends = [ENABLE_AT + CONFIRM_FIRST, ENABLE_AT + CONFIRM_FIRST + VTUNE_SETTLE + READ_WINDOW]
    control = {"lines": [], "save": "", "commands": [f"tran 10p {ends[-1]:.9g} 0 {MAX_STEP}"]}
    vtune = [(0.0, FINE_ENDS[0]), (ends[0], FINE_ENDS[1])]
    waves = simulate("confirm", deck(vdd, [(0.0, result.bias)], [(0.0, result.band)], vtune, control))
    spice.cpu_note()
    run = Run("confirm", ends, [READ_WINDOW] * len(ends))
    frequencies, failures = [], []
    for index, level in enumerate(FINE_ENDS):
        try:
            reading, settle = read_point(waves, run, index, gated=("I", "Q", "f"))
        except measure.MeasureError as problem:
            failures.append(f"band {result.band}, bias {result.bias}, VTUNE {level} V: {problem}")
            continue
        frequencies.append(reading["freq_mhz"])
        print(f"transistors, band {result.band}, bias {result.bias}, VTUNE {level} V: "
              f"{reading['freq_mhz']:.3f} MHz (model {tank.frequency(result.band, level, result.bias) / 1e6:.3f}), "
              f"I {reading['amp_i'] * 1e3:.1f} mV, Q {reading['amp_q'] * 1e3:.1f} mV, AMP {reading['amp'] * 1e3:.1f} mV, "
              f"settled f {settle['f'] * 1e9:.0f} ns, I {settle['I'] * 1e9:.0f} ns")
    if failures:
        fail(failures)
    print(f"margin_mhz = {trim.margin(*frequencies):.3f}")


def reach(vdd):
    """Bias code 7 alone at the trim point, read as the trim's first read."""
    end = trim_ends()[0]
    run = Run("reach", [end], [READ_WINDOW])
    control = {"lines": [], "save": "", "commands": [f"tran 10p {end:.9g} 0 {MAX_STEP}"]}
    waves = simulate("reach", deck(vdd, [(0.0, REACH_CODE)], [(0.0, TRIM_BAND)], [(0.0, TRIM_VTUNE)], control))
    spice.cpu_note()
    try:
        reading, settle = read_point(waves, run, 0, gated=("AMP", "I", "Q"))
        error = measure.detector_error(reading["amp"], reading["amp_i"])
    except measure.MeasureError as problem:
        fail([f"bias {REACH_CODE}, band {TRIM_BAND}, VTUNE {TRIM_VTUNE} V: {problem}"])
    print(f"bias {REACH_CODE}, band {TRIM_BAND}, VTUNE {TRIM_VTUNE} V: AMP {reading['amp'] * 1e3:.1f} mV, "
          f"tank peak I {reading['amp_i'] * 1e3:.1f} mV, Q {reading['amp_q'] * 1e3:.1f} mV, "
          f"detector error {error:+.2f} %, tank {reading['tank_deg']:.3f} deg")
    print(f"settled after EN: AMP {settle['AMP'] * 1e9:.0f}, I {settle['I'] * 1e9:.0f}, "
          f"Q {settle['Q'] * 1e9:.0f}, f {settle['f'] * 1e9:.0f} ns")
    print(f"amp7_mv = {reading['amp'] * 1e3:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Bias trim and band sweep on the whole circuit.")
    parser.add_argument("mode", nargs="?", choices=("sweep", "reach", "confirm"), default="sweep",
                        help="sweep: trim, then every band at both VTUNE ends; reach: bias code 7 alone; "
                             "confirm: the codes that the trim finds on the model, at both VTUNE ends")
    arguments = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if arguments.mode == "reach":
            reach(vdd)
        elif arguments.mode == "confirm":
            confirm(vdd)
        else:
            sweep(vdd)
    except (measure.MeasureError, WaveformError, spice.SpiceError, block_runs.BlockError, model.ModelError,
            trim.TrimError) as error:
        raise SystemExit(f"tuning: {error}")


if __name__ == "__main__":
    main()
