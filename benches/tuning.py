#!/usr/bin/env python3
# =============================================================================
# tuning.py  Bias trim from AMP, then every band's fine range
# =============================================================================

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import measure, spice  # noqa: E402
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
# Timing, from the EN edge; a read is the last READ_WINDOW of its step
# -----------------------------------------------------------------------------
# AMP settles within about 100 ns of the tank amplitude, which itself takes
# about 350 ns after EN at slow (the Q tank 455 ns at the trim point, band 15,
# bias 0), so the first trim read ends 600 ns after EN. The band reads wait
# only for the tanks, which start from band 0 in 370 ns at slow, so the first
# band read ends 480 ns after EN (read window opening 70 ns after that).
ENABLE_AT     = 20e-9
TRIM_FIRST    = 600e-9    # EN to the end of the bias 0 read
TRIM_STEP     = 250e-9
BAND_FIRST    = 480e-9    # EN to the end of the band 0 read
BAND_STEP     = 160e-9    # 107 ns into band 8 at slow, where every bit changes
READ_WINDOW   = 40e-9
EDGE          = 200e-12
MAX_STEP      = "20p"
STROBE        = 1e-12     # stop pulse after each trim read
STOP_SLACK    = 1e-9      # a stopped trim may end this far past its last read
TIME_ROUNDING = 1e-12     # between a time here and the same time printed into a deck

# -----------------------------------------------------------------------------
# Settling of a read point, as a fraction of its settled value
# -----------------------------------------------------------------------------
SETTLE_AMPLITUDE = 0.01
SETTLE_FREQUENCY = 1e-3
SETTLE_AMP_PIN   = 0.01
SETTLE_LIMITS    = {"AMP": SETTLE_AMP_PIN, "I": SETTLE_AMPLITUDE, "Q": SETTLE_AMPLITUDE, "f": SETTLE_FREQUENCY}
SETTLE_SPACING   = 150e-9    # longest spacing of the settling fit, a third of a step at most


class Run:
    """One transient: the steps that it reads, timed from the EN edge."""

    def __init__(self, name, first, step, count):
        self.name, self.first, self.step, self.count = name, first, step, count

    def read_end(self, index):
        return ENABLE_AT + self.first + index * self.step

    def change(self, index):
        return ENABLE_AT if index == 0 else self.read_end(index - 1)

    def end(self):
        return self.read_end(self.count - 1)


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def pwl(levels, run):
    """A PWL source text for a staircase of levels, one a step, with real edges."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        switch = run.read_end(index)
        points += [(switch, levels[index]), (switch + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def deck(run, bias_codes, band_codes, vtunes, vdd, stop_at_target=False):
    """One transient with the codes and VTUNE stepped as a tester would."""
    gumtank = spice.top_level()
    lines = [
        "Gumtank tuning run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        gumtank,
        "vdd vdd 0 {vdd}",
        "iref 0 iref dc 10u", "rref iref 0 1meg", "cref iref 0 1p",
        f"ven enx 0 pulse(0 {{vdd}} {ENABLE_AT} {EDGE} {EDGE} 1 2)", "ren enx en 1k",
    ]
    for bit in range(4):
        lines += [f"vk{bit} k{bit} 0 {pwl([vdd * bits(code, 4)[bit] for code in band_codes], run)}",
                  f"rk{bit} k{bit} band{bit} 1k"]
    for bit in range(3):
        lines += [f"vt{bit} t{bit} 0 {pwl([vdd * bits(code, 3)[bit] for code in bias_codes], run)}",
                  f"rt{bit} t{bit} bias{bit} 1k"]
    lines += [f"vtn vtx 0 {pwl(vtunes, run)}", "rtn vtx vtune 10k"]
    lines += ["xdut vdd 0 en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn gumtank",
              "ramp amp 0 1meg", "camp amp 0 10p"]
    for output in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"xm{output} 0 {output} 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u",
                  f"xw{output} {output} 0 cparasitic c=15f"]

    saved = "v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(amp)"
    control = [".control", "set num_threads=1"]
    if stop_at_target:
        control += trim_control(run, lines, saved)
    else:
        control += [f"save {saved}", f"tran 10p {run.end():.9g} 0 {MAX_STEP}"]
    control += ["let ip = v(xdut.ip)", "let in = v(xdut.in)", "let qp = v(xdut.qp)", "let qn = v(xdut.qn)",
                "let amp = v(amp)", "set wr_singlescale", "set wr_vecnames",
                "wrdata waves.txt ip in qp qn amp", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trim_control(run, lines, saved):
    """Control lines that end the trim transient at the first code whose AMP meets the target.

    A strobe pulse after each read stops the transient. ngspice averages AMP
    over the read window and resumes only while the target is not met; the
    bench checks the stop against its own readings afterwards.
    """
    strobe = [(0.0, 0.0)]
    for index in range(run.count - 1):
        end = run.read_end(index)
        strobe += [(end, 0.0), (end + STROBE, 1.0), (end + 2 * STROBE, 0.0)]
    lines += ["vstrobe strobe 0 pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in strobe) + ")",
              "rstrobe strobe 0 1meg"]
    return [
        f"save {saved} v(strobe)",
        "stop when v(strobe) gt 0.5",
        f"tran 10p {run.end():.9g} 0 {MAX_STEP}",
        "let code = 0",
        f"while code < {run.count}",
        f"  let until = {ENABLE_AT + run.first:.9g} + code * {run.step:.9g}",
        f"  let from = until - {READ_WINDOW:.9g}",
        "  let last = time[length(time) - 1]",
        "  let tries = 0",
        "  while (last lt until) and (tries lt 1000)",
        "    resume",
        "    let last = time[length(time) - 1]",
        "    let tries = tries + 1",
        "  end",
        "  meas tran reading avg v(amp) from=$&from to=$&until",
        "  echo trim read $&code AMP $&reading",
        f"  if reading ge {TRIM_TARGET}",
        "    break",
        "  end",
        "  let code = code + 1",
        "end",
    ]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def start(name, text):
    """One ngspice run in a folder of its own under the bench's folder."""
    return spice.start(Path(os.environ["SIGNOFF_DIR"]) / name, name, text)


def finish(run):
    spice.finish(run)
    return read_waves(run[1] / "waves.txt", ["time", "ip", "in", "qp", "qn", "amp"])


def simulate(name, text):
    return finish(start(name, text))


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
    start = end - READ_WINDOW
    change = run.change(index)
    if time[-1] < end - TIME_ROUNDING:
        raise measure.NoFigure(f"record ends at {time[-1] * 1e9:.3f} ns, before the read at {end * 1e9:.3f} ns")
    end = min(end, time[-1])

    window = (time > start) & (time <= end)
    part = {name: values[window] for name, values in waves.items()}
    reading = measure.tank_reading(part["time"], part["ip"], part["in"], part["qp"], part["qn"], READ_WINDOW - 2e-9)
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


def settle_summary(what, settles, first, step):
    """Longest settling of each quantity after EN (the first read) and after a code step (the others)."""
    def longest(chosen):
        return ", ".join(f"{name} {max(settle[name] for settle in chosen) * 1e9:.0f}" for name in ("AMP", "I", "Q", "f"))

    if 0 in settles:
        print(f"longest settling, {what}, after EN: {longest([settles[0]])} ns (read ends {first * 1e9:.0f} ns after EN)")
    stepped = [settle for index, settle in settles.items() if index != 0]
    if stepped:
        print(f"longest settling, {what}, after a step: {longest(stepped)} ns (read ends {step * 1e9:.0f} ns after it)")


# -----------------------------------------------------------------------------
# Trim, then the bands
# -----------------------------------------------------------------------------
def trim(vdd):
    """Bias trim from bias 0 up, ended at the first code whose AMP meets the target."""
    run = Run("trim", TRIM_FIRST, TRIM_STEP, BIAS_CODES)
    codes = list(range(BIAS_CODES))
    waves = simulate("trim", deck(run, codes, [TRIM_BAND] * BIAS_CODES, [TRIM_VTUNE] * BIAS_CODES, vdd,
                                  stop_at_target=True))

    print(f"trim at band {TRIM_BAND}, VTUNE {TRIM_VTUNE} V")
    print(f"{'bias':>4s} {'AMP mV':>7s} {'I mV':>6s} {'Q mV':>6s} {'error %':>7s} {'tank deg':>8s} {SETTLE_HEADER}")
    errors, settles, failures, chosen = [], {}, [], None
    for code in codes:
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
        print(f"{code:4d} {reading['amp'] * 1e3:7.1f} {reading['amp_i'] * 1e3:6.1f} {reading['amp_q'] * 1e3:6.1f} "
              f"{error:+7.2f} {reading['tank_deg']:8.3f} {settle_text(settles[code])}")
        if reading["amp"] >= TRIM_TARGET and chosen is None:
            chosen = code

    # The transient must stop right after the read that met the target.
    ended = waves["time"][-1]
    stopped = max((code for code in codes if run.read_end(code) <= ended + TIME_ROUNDING), default=-1)
    expected = chosen if chosen is not None else BIAS_CODES - 1
    if stopped != expected or ended - run.read_end(stopped) > STOP_SLACK:
        failures.append(f"trim: the transient ends at {ended * 1e9:.1f} ns, after the bias {stopped} read, "
                        f"but the read that ends the trim here is bias {expected}")
    print(f"trim transient {waves['time'][-1] * 1e6:.3f} us")
    if settles:
        settle_summary("trim", settles, TRIM_FIRST, TRIM_STEP)
    if chosen is None and not failures:
        failures.append(f"AMP short of {TRIM_TARGET * 1e3:.0f} mV at bias code {BIAS_CODES - 1}, the part is rejected")
    return chosen, errors, failures


def bands(code, vdd):
    """Every band at each end of VTUNE, one transient an end, run side by side.

    VTUNE is held for the whole of a transient. A step in VTUNE kicks the
    varactor gate nodes through the varactor itself, and they settle through
    their bias resistors, so stepping VTUNE as well would lengthen every
    point.
    """
    run = Run("bands", BAND_FIRST, BAND_STEP, BAND_CODES)
    runs = []
    for vtune in FINE_ENDS:
        text = deck(run, [code] * BAND_CODES, list(range(BAND_CODES)), [vtune] * BAND_CODES, vdd)
        runs.append((vtune, start(f"bands_{vtune * 1000:.0f}mv", text)))

    table, settles, failures = {}, {}, []
    try:
        for vtune, job in runs:
            waves = finish(job)
            for band in range(BAND_CODES):
                try:
                    table[band, vtune], settles[band, vtune] = read_point(waves, run, band, gated=("I", "Q", "f"))
                except measure.MeasureError as problem:
                    failures.append(f"bands, VTUNE {vtune} V, band {band}: {problem}")
    finally:
        # a failed run ends its twin too
        for _, (_, _, process) in runs:
            if process.poll() is None:
                process.kill()
    return table, settles, failures


def fail(failures):
    for failure in failures:
        print(f"tuning: no figure: {failure}", file=sys.stderr)
    sys.exit(1)


def cpu_note():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


def sweep(vdd):
    code, errors, failures = trim(vdd)
    if failures:
        cpu_note()
        fail(failures)
    print(f"trimmed bias code {code}")
    print(f"detector error over {len(errors)} trim reads: {', '.join(f'{error:+.2f}' for error in errors)} %")

    table, settles, failures = bands(code, vdd)
    cpu_note()
    print(f"{'band':>4s} {'VTUNE':>5s} {'MHz':>9s} {'I mV':>6s} {'Q mV':>6s} {'tank deg':>8s} {SETTLE_HEADER}")
    for (band, vtune), reading in sorted(table.items()):
        print(f"{band:4d} {vtune:5.1f} {reading['freq_mhz']:9.3f} {reading['amp_i'] * 1e3:6.1f} "
              f"{reading['amp_q'] * 1e3:6.1f} {reading['tank_deg']:8.3f} {settle_text(settles[band, vtune])}")
    for vtune in FINE_ENDS:
        read = {band: settle for (band, end), settle in settles.items() if end == vtune}
        if read:
            settle_summary(f"bands at VTUNE {vtune} V", read, BAND_FIRST, BAND_STEP)
    if failures:
        fail(failures)

    ranges = [(table[band, FINE_ENDS[0]]["freq_mhz"], table[band, FINE_ENDS[1]]["freq_mhz"])
              for band in range(BAND_CODES)]
    ratios = measure.fine_range_ratios(ranges)
    print(f"{'band':>4s} {'fine MHz':>8s} {'LSB':>6s}")
    for band, ((at_low, at_high), ratio) in enumerate(zip(ranges, ratios)):
        print(f"{band:4d} {at_low - at_high:8.3f} {ratio:6.3f}")

    amplitudes = [reading["amp_i"] for reading in table.values()]
    print(f"cover_margin_mhz = {measure.cover_margin(ranges):.2f}")
    print(f"tuning_fall_mhz = {measure.tuning_fall(ranges):.2f}")
    print(f"fine_range_lsb = {measure.fine_range_lsb(ranges):.3f}")
    print(f"detector_error_pct = {measure.largest_magnitude(errors):.2f}")
    print(f"amp_spread = {measure.amplitude_spread(amplitudes):.3f}")
    for (band, vtune), reading in sorted(table.items()):
        print(f"amp_mv = {reading['amp_i'] * 1e3:.1f}")
        print(f"amp_mv = {reading['amp_q'] * 1e3:.1f}")


def reach(vdd):
    """Bias code 7 alone at the trim point, read as the trim's first read."""
    run = Run("reach", TRIM_FIRST, TRIM_STEP, 1)
    waves = simulate("reach", deck(run, [REACH_CODE], [TRIM_BAND], [TRIM_VTUNE], vdd))
    cpu_note()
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
    parser.add_argument("mode", nargs="?", choices=("sweep", "reach"), default="sweep",
                        help="sweep: trim, then every band at both VTUNE ends; reach: bias code 7 alone")
    arguments = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if arguments.mode == "reach":
            reach(vdd)
        else:
            sweep(vdd)
    except (measure.MeasureError, WaveformError, spice.SpiceError) as error:
        raise SystemExit(f"tuning: {error}")


if __name__ == "__main__":
    main()
