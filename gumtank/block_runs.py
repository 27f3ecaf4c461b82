# =============================================================================
# block_runs.py  Block runs that set the tank model at one corner
# =============================================================================

import math
import os
from pathlib import Path

import numpy as np

from gumtank import measure, model, spice
from gumtank.waves import read_waves

FREQUENCY     = 900e6
BAND_CODES    = 16
VTUNE_POINTS  = [round(0.2 + 0.05 * index, 3) for index in range(17)]
GUESS_VBV     = 0.15       # V, varactor gate bias before the core-pair runs read it
INPUTS_SWING  = 0.45       # V, differential peak that drives the detector and buffer inputs
DRIVE_CM      = 0.70       # V, drive common mode; the MIMs hold it off every switch and gate

# -----------------------------------------------------------------------------
# Core-pair runs
# -----------------------------------------------------------------------------
# The lowest and highest tank loads, each at its own band code so that the
# band-tracking tail slices carry their own current. Both run in one
# transient: the second load and its band code replace the first once the
# first has been read. The tank amplitude then settles within 0.3% in about
# 100 ns at tt and slow, but creeps on with a 35 ns time constant at fast.
CORE_POINTS   = ((0, 0.2), (15, 1.0))
ENABLE_AT     = 20e-9
CORE_FIRST    = 300e-9     # EN to the end of the first read
CORE_STEP     = 200e-9     # load change to the end of the second read
CORE_SLOW     = 130e-9     # added to the first below 1.1 V, where the hold is released last
CORE_WINDOW   = 50e-9
EDGE          = 200e-12
MAX_STEP      = "26p"      # as the whole-circuit benches
SETTLED       = 2e-4       # frequency, first third of the window against the last
SETTLED_AMPLITUDE = 5e-3
REPLACED      = ("xki", "xkq", "xvi", "xvq", "xamp", "xbi", "xbq")
INPUTS        = ("xamp", "xbi", "xbq")
TAILS         = ("itp", "itn", "qtp", "qtn")
STROBE        = 1e-12


class BlockError(Exception):
    pass


# -----------------------------------------------------------------------------
# Result lines
# -----------------------------------------------------------------------------
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{where}: {text} is not finite")
    return value


def result_lines(log, tag, fields):
    """Lines 'tag key value ...' of a block run's log, as {key: [values]}; each key once."""
    table = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 2:
            raise BlockError(f"{tag}: line {line.strip()!r} has {len(words) - 1} fields, {fields + 1} expected")
        key = _number(words[1], tag)
        if key in table:
            raise BlockError(f"{tag}: {words[1]} printed twice")
        table[key] = [_number(word, f"{tag} {words[1]}") for word in words[2:]]
    return table


def bank_result(log):
    """Band bank capacitance and conductance for every code, from the AC run's log.

    Each is a pair of arrays over the codes: between the pins, then from
    each pin to ground with both driven together.
    """
    table = result_lines(log, "bank", 4)
    codes = sorted(int(code) for code in table)
    if codes != list(range(BAND_CODES)) or any(code != int(code) for code in table):
        raise BlockError(f"bank: codes {codes} printed, 0 to {BAND_CODES - 1} expected")
    values = np.array([table[code] for code in range(BAND_CODES)])
    capacitance, conductance = values[:, 0] * 1e-15, values[:, 1]
    common = values[:, 2] * 1e-15, values[:, 3]
    if np.any(capacitance <= 0) or np.any(conductance < 0) or np.any(common[0] < 0):
        raise BlockError("bank: capacitance or conductance out of range")
    return capacitance, conductance, common


def bank_model(capacitance, conductance):
    """Bit steps from the single-bit codes; the codes in between only check that the bits add."""
    off = capacitance[0]
    steps = [capacitance[1 << bit] - off for bit in range(model.BAND_BITS)]
    losses = [conductance[1 << bit] - conductance[0] for bit in range(model.BAND_BITS)]
    if any(step <= 0 for step in steps):
        raise BlockError(f"bank: bit steps {steps} are not all positive")
    bank = model.BandBank(off, float(conductance[0]), steps, losses)
    residual = max(abs(bank.capacitance(code) - capacitance[code]) for code in range(BAND_CODES))
    return bank, residual


def varactor_result(log, tag, amplitudes, vtunes):
    """Capacitance and conductance tables, a row for each amplitude, from a varactor run's log.

    The third table is the small-signal capacitance from each pin to ground.
    """
    table = result_lines(log, tag, 5)
    expected = len(amplitudes) * len(vtunes)
    if sorted(table) != list(range(expected)):
        raise BlockError(f"{tag}: {len(table)} points printed, {expected} expected")
    capacitance = np.zeros((len(amplitudes), len(vtunes)))
    conductance = np.zeros_like(capacitance)
    common = np.zeros_like(capacitance)
    for index, (vtune_read, cap, loss, cap_common, _) in table.items():
        row, column = divmod(int(index), len(vtunes))
        if abs(vtune_read - vtunes[column]) > 1e-6:
            raise BlockError(f"{tag}: point {int(index)} at VTUNE {vtune_read} V, {vtunes[column]} V expected")
        capacitance[row, column], conductance[row, column] = cap * 1e-15, loss
        common[row, column] = cap_common * 1e-15
    if np.any(capacitance <= 0) or np.any(common < 0):
        raise BlockError(f"{tag}: capacitance out of range")
    return capacitance, conductance, common


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


# dm = 1 drives the pins in antiphase, dm = 0 together (small signal only)
DRIVE = [
    ".param dm = 1",
    f"vdrivep drive_p 0 dc {DRIVE_CM} ac 0.5 sin({DRIVE_CM} {{amp}} {FREQUENCY:g} 0 0 0)",
    f"vdriven drive_n 0 dc {DRIVE_CM} ac {{0.5 - dm}} sin({DRIVE_CM} {{amp}} {FREQUENCY:g} 0 0 180)",
    "rdrivep drive_p p 1", "rdriven drive_n n 1",
]

# Fundamentals of pin voltage and current over eight whole cycles after four,
# on a uniform 2 ps grid, as in the block testbenches.
FUNDAMENTAL = [
    "tran 2p 13.3333n 4.4444n",
    "linearize v(p) v(n) vdrivep#branch",
    "let phase = omega*time",
    "let vdiff = v(p) - v(n)",
    "let ipin = -vdrivep#branch",
    "let vc = 2*mean(vdiff*cos(phase))",
    "let vs = 2*mean(vdiff*sin(phase))",
    "let ic = 2*mean(ipin*cos(phase))",
    "let is = 2*mean(ipin*sin(phase))",
    "let magnitude = vc*vc + vs*vs",
    "let cap = (ic*vs - is*vc)/magnitude/omega*1e15",
    "let loss = (ic*vc + is*vs)/magnitude",
]

SMALL_SIGNAL = [
    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    "let admittance = -i(vdrivep)/(v(p) - v(n))",
    "let cap = imag(admittance)/omega*1e15",
    "let loss = real(admittance)",
]

# Admittance of each pin to ground with both pins driven together. The
# differential figures are held in variables first, since the new analysis
# hides the vectors of the last one.
COMMON_MODE = [
    "set held_cap = $&cap", "set held_loss = $&loss",
    "alterparam dm = 0", "reset",
    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    "let admittance = -i(vdrivep)/v(p)",
    "let cap_cm = imag(admittance)/omega*1e15",
    "let loss_cm = real(admittance)",
    "alterparam dm = 1",
]


def bank_deck(vdd):
    lines = ["Gumtank model block run: band bank at 900 MHz, every code", *header(),
             ".param code = 0", ".param amp = 0", f"vsup vdd 0 {vdd}"]
    for bit in range(model.BAND_BITS):
        lines += [f"vband{bit} band{bit} 0 {{{vdd}*(floor(code/{1 << bit}) - 2*floor(code/{2 << bit}))}}",
                  f"rband{bit} band{bit} b{bit} 1k"]
    lines += DRIVE + ["xbank p n b0 b1 b2 b3 vdd 0 band_bank", ".option method=gear reltol=1e-4",
                      ".control", "set num_threads=1", f"let omega = 2*pi*{FREQUENCY:g}"]
    for code in range(BAND_CODES):
        lines += [f"alterparam code = {code}", "reset", *SMALL_SIGNAL, *COMMON_MODE,
                  f'echo "bank {code} $held_cap $held_loss $&cap_cm $&loss_cm"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def varactor_deck(tag, vbv, amplitudes, vtunes):
    """Small signal for amplitude 0, the fundamental of a sine drive for the others (differential peak)."""
    lines = [f"Gumtank model block run: varactor at 900 MHz against VTUNE ({tag})", *header(),
             ".param amp = 0", ".param vt = 0.6", "vtunesrc tune 0 {vt}", "rtune tune vtune 10k",
             f"vbvsrc bias 0 {vbv:.6g}", "rbv bias vbv 10k", *DRIVE,
             # The I and Q varactors share VTUNE and VBV, and the two tanks' common
             # modes (second harmonics) are in antiphase, so both nodes stay at AC
             # ground in the whole circuit and are held there here.
             "cvtune vtune 0 100p", "cvbv vbv 0 100p",
             "xvaractor p n vtune vbv 0 0 varactor", ".option method=gear reltol=1e-4",
             ".control", "set num_threads=1", f"let omega = 2*pi*{FREQUENCY:g}"]
    index = 0
    for amplitude in amplitudes:
        for vtune in vtunes:
            lines += [f"alterparam amp = {amplitude / 2:.6g}", f"alterparam vt = {vtune}", "reset"]
            lines += SMALL_SIGNAL if amplitude == 0 else FUNDAMENTAL
            lines += [*COMMON_MODE, f'echo "{tag} {index} {vtune} $held_cap $held_loss $&cap_cm $&loss_cm"']
            index += 1
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def inputs_deck(vdd, amplitude):
    """The detector and both buffer pairs, with their own loads, driven as the tanks would drive them.

    Each tank is a sine of the given differential peak around VDD - 0.375 V,
    where the common-mode loop holds it, with Q lagging I. The fundamental
    of the I pins' current gives the load on a tank, and an AC run with both
    I pins driven together its capacitance to ground.
    """
    common = vdd - 0.375
    lines = ["Gumtank model block run: detector and buffer inputs on the tanks", *header(),
             f"vdd vdd 0 {vdd}", "vvss vss 0 0", f"ven en 0 {vdd}", f".param amp = {amplitude / 2:.6g}",
             ".param dm = 1"]
    for pin, delay, sign in (("ip", 0, 0.5), ("in", 180, "{0.5 - dm}"), ("qp", 90, 0), ("qn", 270, 0)):
        lines += [f"vdrive{pin} drive_{pin} 0 dc {common:.6g} ac {sign} "
                  f"sin({common:.6g} {{amp}} {FREQUENCY:g} 0 0 {-delay})", f"rdrive{pin} drive_{pin} {pin} 1"]
    found = [line for line in spice.top_level().splitlines() if line.split()[:1] and line.split()[0] in INPUTS]
    if sorted(line.split()[0] for line in found) != sorted(INPUTS):
        raise BlockError(f"top level: detector and buffer pairs {INPUTS} not all found once")
    lines += found
    lines += ["ramp amp 0 1meg", "camp amp 0 10p"]
    for output in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"xm{output} 0 {output} 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u",
                  f"xw{output} {output} 0 cparasitic c=15f"]
    lines += [".option method=gear reltol=1e-4", ".control", "set num_threads=1",
              f"let omega = 2*pi*{FREQUENCY:g}"]

    lines += [line.replace("v(p)", "v(ip)").replace("v(n)", "v(in)").replace("vdrivep#branch", "vdriveip#branch")
              for line in FUNDAMENTAL]
    lines += ["set held_cap = $&cap", "set held_loss = $&loss",
              "alterparam dm = 0", "alterparam amp = 0", "reset",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let admittance = -i(vdriveip)/v(ip)",
              "let cap_cm = imag(admittance)/omega*1e15",
              f'echo "inputs 0 $held_cap $held_loss $&cap_cm"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def inputs_result(log):
    """Differential capacitance and loss that the detector and a buffer pair put on a tank, and the
    capacitance from each pin to ground."""
    table = result_lines(log, "inputs", 3)
    if sorted(table) != [0]:
        raise BlockError(f"inputs: {len(table)} lines printed, one expected")
    capacitance, conductance, ground = table[0]
    if not (capacitance > 0 and conductance >= 0 and ground >= 0):
        raise BlockError(f"inputs: {capacitance} fF, {conductance} S, {ground} fF to ground out of range")
    return capacitance * 1e-15, conductance, ground * 1e-15


def core_top_level(capacitance, conductance, ground, text=None):
    """The top level with ideal loads in place of the band banks and varactors.

    Each tank gets the blocks' capacitance and loss between its nodes and
    their capacitance from each node to ground, so that the tank's common
    mode (its second harmonic) sees what the blocks would give it. The part
    between the nodes is cut by half the ground part, so that the
    differential capacitance stays exactly that of the blocks. The ground
    part is lossless, because the blocks' common-mode loss exceeds half
    their differential loss and would leave a negative resistor between
    the nodes.
    """
    elements = load_elements(capacitance, conductance, ground)
    kept, replaced, sensed = [], [], False
    for line in spice.top_level(text).splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in REPLACED:
            replaced.append(name)
            continue

        # zero-volt sources read each tail sink's current
        if name == "xbias":
            words = line.split()
            if sorted(word for word in words if word in TAILS) != sorted(TAILS):
                raise BlockError(f"top level: the bias block does not drive {', '.join(TAILS)}")
            line = " ".join(f"{word}_sink" if word in TAILS else word for word in words)
            kept += [f"vsense_{tail} {tail} {tail}_sink 0" for tail in TAILS]
            sensed = True
        kept.append(line)
        for coil, plus in (("xli", "ip"), ("xlq", "qp")):
            if name == coil:
                kept += [f"{element} {nodes} {value:.6e}" for element, nodes, value in elements[plus]]
    if sorted(replaced) != sorted(REPLACED) or not any(line.startswith("cload_qp") for line in kept):
        raise BlockError(f"top level: replaced {replaced}, expected {list(REPLACED)} and both tank inductors")
    if not sensed:
        raise BlockError("top level: no bias block to read the tail currents from")
    return "\n".join(kept)


def load_elements(capacitance, conductance, ground):
    """The ideal loads of each tank, keyed by its plus node: (element, nodes, value).

    The part between the nodes is cut by half the ground part, so that the
    differential capacitance is exactly the blocks'.
    """
    between = capacitance - ground / 2
    if not (between > 0 and ground >= 0 and conductance > 0):
        raise BlockError(f"ideal load of {capacitance} F, {ground} F to ground and {conductance} S")
    return {plus: [(f"cload_{plus}", f"{plus} {minus}", between), (f"rload_{plus}", f"{plus} {minus}", 1 / conductance),
                   (f"cground_{plus}", f"{plus} vss", ground), (f"cground_{minus}", f"{minus} vss", ground)]
            for plus, minus in (("ip", "in"), ("qp", "qn"))}


def load_values(capacitance, conductance, ground):
    """The same loads as ngspice names them inside the top level, for alter."""
    return {f"{element[0]}.xdut.{element}": value
            for elements in load_elements(capacitance, conductance, ground).values()
            for element, _, value in elements}


def core_times(vdd):
    """Read ends of the two core-pair points."""
    first = ENABLE_AT + CORE_FIRST + (CORE_SLOW if vdd < 1.1 else 0.0)
    return first, first + CORE_STEP


def core_deck(vdd, bias_code, points):
    """Both core-pair points in one transient.

    points holds (band, capacitance, conductance, ground) for each. The run
    stops after the first read, takes the second point's load values by
    alter, and resumes; its band code follows with a real edge.
    """
    (band_first, *first), (band_second, *second) = points
    first_end, second_end = core_times(vdd)

    def band_source(bit):
        before = vdd * model.code_bits(band_first, model.BAND_BITS)[bit]
        after = vdd * model.code_bits(band_second, model.BAND_BITS)[bit]
        return f"pwl(0 {before} {first_end + 10e-12:.9g} {before} {first_end + 10e-12 + EDGE:.9g} {after})"

    lines = ["Gumtank model block run: core pair with ideal tank loads", *header(), core_top_level(*first),
             f"vdd vdd 0 {vdd}", *spice.REFERENCE,
             f"ven enx 0 pulse(0 {vdd} {ENABLE_AT} {EDGE} {EDGE} 1 2)", "ren enx en 1k"]
    for bit in range(model.BAND_BITS):
        lines += [f"vk{bit} k{bit} 0 {band_source(bit)}", f"rk{bit} k{bit} band{bit} 1k"]
    for bit, level in enumerate(model.code_bits(bias_code, model.BIAS_BITS)):
        lines += [f"vt{bit} t{bit} 0 {vdd * level}", f"rt{bit} t{bit} bias{bit} 1k"]

    # AMP and the LO outputs are left open, since the detector and buffers are replaced too
    lines += ["vtn vtx 0 0.6", "rtn vtx vtune 10k",
              "xdut vdd 0 en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn gumtank",
              f"vstrobe strobe 0 pwl(0 0 {first_end:.9g} 0 {first_end + STROBE:.9g} 1 {first_end + 2 * STROBE:.9g} 0)",
              "rstrobe strobe 0 1meg"]
    lines += [".control", "set num_threads=1",
              f"save v(strobe) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vbv) v(xdut.itp) v(xdut.cmsi) "
              "i(v.xdut.vsense_itp) i(v.xdut.vsense_itn)",
              "stop when v(strobe) gt 0.5",
              f"tran 10p {second_end:.9g} 0 {MAX_STEP}"]
    lines += [f"alter {name} = {value:.6e}" for name, value in load_values(*second).items()]

    # the stop condition holds for a step or two, so resume until past it
    lines += ["let last = time[length(time) - 1]", "let tries = 0",
              f"while (last lt {second_end - 1e-12:.9g}) and (tries lt 100)",
              "  resume", "  let last = time[length(time) - 1]", "  let tries = tries + 1", "end"]
    lines += ["let ip = v(xdut.ip)", "let in = v(xdut.in)", "let qp = v(xdut.qp)", "let qn = v(xdut.qn)",
              "let vbv = v(xdut.vbv)", "let itp = v(xdut.itp)", "let cmsi = v(xdut.cmsi)",
              "let tail = i(v.xdut.vsense_itp) + i(v.xdut.vsense_itn)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt ip in qp qn vbv itp cmsi tail", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Tail currents of the bias block alone at the operating point with EN
# high: every bias bit at band 0, every band bit at bias 0, and all bits on
# as a check that they add. Its tail and common-mode sense pins are held
# where the core-pair run found them.
TAIL_CODES = ([(code, 0) for code in range(1 << model.BIAS_BITS)]
              + [(0, 1 << bit) for bit in range(model.BAND_BITS)] + [(7, 15)])


def bias_instance(text=None):
    lines = [line for line in spice.top_level(text).splitlines() if line.split()[:1] == ["xbias"]]
    if len(lines) != 1:
        raise BlockError(f"top level: {len(lines)} bias blocks, one expected")
    return lines[0]


def tail_deck(vdd, tail_voltage, sense_voltage):
    lines = ["Gumtank model block run: tail currents against codes", *header(), bias_instance(),
             f"vdd vdd 0 {vdd}", "vvss vss 0 0", *spice.REFERENCE,
             f"ven en 0 {vdd}"]
    lines += [f"vsense_{tail} {tail} 0 {tail_voltage:.6g}" for tail in TAILS]
    lines += [f"vsense_{sense} {sense} 0 {sense_voltage:.6g}" for sense in ("cmsi", "cmsq")]
    lines += [f"vk{bit} k{bit} 0 0" for bit in range(model.BAND_BITS)]
    lines += [f"rk{bit} k{bit} band{bit} 1k" for bit in range(model.BAND_BITS)]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(model.BIAS_BITS)]
    lines += [f"rt{bit} t{bit} bias{bit} 1k" for bit in range(model.BIAS_BITS)]
    lines += [".control", "set num_threads=1"]
    for bias_code, band in TAIL_CODES:
        for bit, level in enumerate(model.code_bits(band, model.BAND_BITS)):
            lines.append(f"alter vk{bit} dc = {vdd * level}")
        for bit, level in enumerate(model.code_bits(bias_code, model.BIAS_BITS)):
            lines.append(f"alter vt{bit} dc = {vdd * level}")

        # the sinks draw current out of the held nodes, so out of each source's plus pin
        lines += ["op", "let tail = -(i(vsense_itp) + i(vsense_itn))",
                  f'echo "tail {bias_code * 16 + band} $&tail"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def tail_result(log):
    """The I core's tail current against codes; the largest misfit of the all-bits check."""
    table = result_lines(log, "tail", 1)
    expected = sorted(bias_code * 16 + band for bias_code, band in TAIL_CODES)
    if sorted(int(key) for key in table) != expected:
        raise BlockError(f"tail: codes {sorted(table)} printed, {expected} expected")
    current = {(int(key) // 16, int(key) % 16): values[0] for key, values in table.items()}
    base = current[0, 0]
    try:
        tail = model.TailBias(base, [current[1 << bit, 0] - base for bit in range(model.BIAS_BITS)],
                              [current[0, 1 << bit] - base for bit in range(model.BAND_BITS)])
    except model.ModelError as problem:
        raise BlockError(f"tail: {problem}") from None
    misfit = max(abs(tail.current(*code) - value) / value for code, value in current.items())
    return tail, misfit


# -----------------------------------------------------------------------------
# Core-pair reading
# -----------------------------------------------------------------------------
def core_reading(waves, end, window=CORE_WINDOW):
    """Frequency, I tank amplitude, tank common mode, VBV and tail current over the window ending at end."""
    if waves["time"][-1] < end - 1e-12:
        raise BlockError(f"core pair: record ends at {waves['time'][-1] * 1e9:.1f} ns, before the read at "
                         f"{end * 1e9:.1f} ns")
    kept = waves["time"] <= end + 1e-12
    time = waves["time"][kept]
    ip, in_, qp, qn = (waves[name][kept] for name in ("ip", "in", "qp", "qn"))
    try:
        reading = measure.tank_reading(time, ip, in_, qp, qn, window)
        part = time >= time[-1] - window
        _, frequencies = measure.cycle_frequencies(time[part], ip[part], in_[part])
        _, amplitudes = measure.cycle_amplitudes(time[part], ip[part], in_[part])
    except measure.MeasureError as problem:
        raise BlockError(f"core pair: {problem}") from None
    third = len(frequencies) // 3
    drift = frequencies[-third:].mean() / frequencies[:third].mean() - 1
    if abs(drift) > SETTLED:
        raise BlockError(f"core pair: frequency still moving by {drift:+.2e} over the window")
    third = len(amplitudes) // 3
    drift = amplitudes[-third:].mean() / amplitudes[:third].mean() - 1
    if abs(drift) > SETTLED_AMPLITUDE:
        raise BlockError(f"core pair: amplitude still moving by {drift:+.2%} over the window")
    reading = {"frequency": reading["freq_mhz"] * 1e6,
               "amplitude": reading["amp_i"],
               "common_mode": float(np.mean(ip[part] + in_[part]) / 2),
               "vbv": float(np.mean(waves["vbv"][kept][part]))}
    for name in ("tail", "itp", "cmsi"):
        if name in waves:
            reading[name] = float(np.mean(waves[name][kept][part]))
    return reading


# -----------------------------------------------------------------------------
# Calibration at one corner
# -----------------------------------------------------------------------------
def _wait(runs):
    """Logs of runs started side by side; a failure ends the others."""
    logs = []
    try:
        for run in runs:
            logs.append(spice.finish(run))
    finally:
        for _, _, process in runs:
            if process.poll() is None:
                process.kill()
    return logs


def calibrate_here(vdd, bias_code):
    """The model at the corner that signoff runs the bench at, its block runs under the bench's folder."""
    return calibrate(Path(os.environ["SIGNOFF_DIR"]) / "model", vdd, bias_code, os.environ.get("SIGNOFF_CORNER", ""),
                     float(os.environ.get("SIGNOFF_TEMP", "nan")))


def calibrate(folder, vdd, bias_code, corner="", temperature=float("nan"), report=print):
    """Run the blocks, two ngspice at a time, and fit the model to them."""
    folder = Path(folder)
    inductance, resistance = model.inductor()

    # bank, small-signal varactor, and the detector and buffer inputs
    bank_log, small_log, inputs_log = _wait([
        spice.start(folder / "bank", "bank", bank_deck(vdd)),
        spice.start(folder / "varactor_guess", "varactor_guess",
                    varactor_deck("varactor_guess", GUESS_VBV, [0.0], VTUNE_POINTS)),
        spice.start(folder / "inputs", "inputs", inputs_deck(vdd, INPUTS_SWING)),
    ])
    capacitance, conductance, bank_ground = bank_result(bank_log)
    bank, residual = bank_model(capacitance, conductance)
    guess_cap, guess_loss, guess_ground = varactor_result(small_log, "varactor_guess", [0.0], VTUNE_POINTS)
    guess = model.Varactor(VTUNE_POINTS, [0.0], guess_cap, guess_loss)
    inputs_cap, inputs_loss, inputs_ground = inputs_result(inputs_log)
    inputs = model.Inputs(inputs_cap, inputs_loss)
    report(f"bank: off {bank.off_capacitance * 1e15:.2f} fF, bit steps "
           + ", ".join(f"{step * 1e15:.2f}" for step in bank.bit_capacitance)
           + f" fF, largest misfit of the other codes {residual * 1e15:.3f} fF")
    report(f"detector and buffer pair on a tank at {INPUTS_SWING * 1e3:.0f} mV: {inputs_cap * 1e15:.2f} fF, "
           f"{1e-3 / inputs_loss if inputs_loss > 0 else float('inf'):.1f} kohm, "
           f"{inputs_ground * 1e15:.2f} fF from each pin to ground")

    # core pair with ideal loads at both ends of the tuning range, beside the tail currents
    loads = []
    for band, vtune in CORE_POINTS:
        load_cap = bank.capacitance(band) + guess.capacitance(vtune) + inputs.capacitance
        load_loss = bank.conductance(band) + guess.conductance(vtune) + inputs.conductance
        ground = bank_ground[0][band] + float(np.interp(vtune, VTUNE_POINTS, guess_ground[0])) + inputs_ground
        loads.append((band, load_cap, load_loss, ground))
    spice.run(folder / "core", "core", core_deck(vdd, bias_code, loads))
    waves = read_waves(folder / "core" / "waves.txt", ["ip", "in", "qp", "qn", "vbv", "itp", "cmsi", "tail"])
    core_runs, readings = [], []
    for (band, load_cap, load_loss, _), end in zip(loads, core_times(vdd)):
        reading = core_reading(waves, end)
        readings.append(reading)
        core_runs.append(model.CoreRun(band, bias_code, load_cap, load_loss, reading["frequency"],
                                       reading["amplitude"]))
        report(f"core pair, band {band} load ({load_cap * 1e15:.1f} fF, {1e-3 / load_loss:.2f} kohm): "
               f"{reading['frequency'] / 1e6:.3f} MHz, {reading['amplitude'] * 1e3:.1f} mV, "
               f"common mode {reading['common_mode']:.3f} V, VBV {reading['vbv']:.3f} V, "
               f"tail {reading['tail'] * 1e6:.1f} uA at {reading['itp']:.3f} V")

    # varactor at the read VBV, small signal and at the mean tank amplitude, beside the tail currents;
    # its capacitance moves by about 0.1% between the two core-pair amplitudes
    vbv = float(np.mean([reading["vbv"] for reading in readings]))
    amplitudes = [0.0, float(np.mean([reading["amplitude"] for reading in readings]))]
    tail_voltage = float(np.mean([reading["itp"] for reading in readings]))
    sense_voltage = float(np.mean([reading["cmsi"] for reading in readings]))
    logs = _wait([spice.start(folder / "tail", "tail", tail_deck(vdd, tail_voltage, sense_voltage)),
                  spice.start(folder / "varactor", "varactor", varactor_deck("varactor", vbv, amplitudes,
                                                                             VTUNE_POINTS))])
    tail, tail_misfit = tail_result(logs[0])
    report(f"tail current of a core at {tail_voltage:.3f} V: {tail.base * 1e6:.2f} uA at codes 0, bias steps "
           + ", ".join(f"{step * 1e6:.2f}" for step in tail.bias_steps) + " uA, band slices "
           + ", ".join(f"{step * 1e6:.2f}" for step in tail.band_steps)
           + f" uA, all bits on {tail_misfit:.2%} off the sum; "
           + ", ".join(f"{tail.current(bias_code, band) * 1e6:.1f}" for band, *_ in loads)
           + " uA at the core-pair points")
    rows_cap, rows_loss, _ = varactor_result(logs[1], "varactor", amplitudes, VTUNE_POINTS)
    varactor = model.Varactor(VTUNE_POINTS, amplitudes, rows_cap, rows_loss)
    report("varactor at VBV {:.3f} V, fF at VTUNE 0.2 and 1.0 V: ".format(vbv)
           + "; ".join(f"{amplitude * 1e3:.0f} mV {row[0] * 1e15:.1f} to {row[-1] * 1e15:.1f}"
                       for amplitude, row in zip(amplitudes, rows_cap)))

    # fits
    core, coupling = model.fit_core(inductance, resistance, core_runs)
    gain, gains = model.fit_amplitude(inductance, resistance, core, core_runs, tail)
    report(f"tank coil {inductance * 1e9:.3f} nH, {resistance:.3f} ohm; core capacitance {core * 1e15:.1f} fF, "
           f"coupling m {coupling:+.4f}, amplitude gain {gain:.4e} ("
           + ", ".join(f"{value:.4e}" for value in gains) + ")")
    return model.Model(corner, temperature, inductance, resistance, bank, varactor, core, coupling, gain, tail, inputs,
                       notes={"bank_misfit": residual, "tail_misfit": tail_misfit, "core_runs": core_runs,
                              "readings": readings})
