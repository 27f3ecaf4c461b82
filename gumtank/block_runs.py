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
DRIVE_CM      = 0.70       # V, drive common mode; the MIMs hold it off every switch and gate

# -----------------------------------------------------------------------------
# Core-pair runs
# -----------------------------------------------------------------------------
# The highest and lowest tank loads, each at its own band code so that the
# band-tracking tail slices carry their own current.
CORE_POINTS   = ((0, 0.2), (15, 1.0))
ENABLE_AT     = 20e-9
CORE_END      = 600e-9
CORE_WINDOW   = 100e-9
EDGE          = 200e-12
MAX_STEP      = "20p"
SETTLED       = 2e-4       # frequency, first third of the window against the last
REPLACED      = ("xki", "xkq", "xvi", "xvq")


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
    between = capacitance - ground / 2
    if not (between > 0 and ground >= 0 and conductance > 0):
        raise BlockError(f"ideal load of {capacitance} F, {ground} F to ground and {conductance} S")
    kept, replaced = [], []
    for line in spice.top_level(text).splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in REPLACED:
            replaced.append(name)
            continue
        kept.append(line)
        for coil, plus, minus in (("xli", "ip", "in"), ("xlq", "qp", "qn")):
            if name == coil:
                kept += [f"cload_{plus} {plus} {minus} {between:.6e}", f"rload_{plus} {plus} {minus} {1 / conductance:.6e}",
                         f"cground_{plus} {plus} vss {ground:.6e}", f"cground_{minus} {minus} vss {ground:.6e}"]
    if sorted(replaced) != sorted(REPLACED) or not any(line.startswith("cload_qp") for line in kept):
        raise BlockError(f"top level: replaced {replaced}, expected {list(REPLACED)} and both tank inductors")
    return "\n".join(kept)


def core_deck(vdd, band, bias_code, capacitance, conductance, ground):
    lines = ["Gumtank model block run: core pair with ideal tank loads", *header(),
             core_top_level(capacitance, conductance, ground), f"vdd vdd 0 {vdd}",
             "iref 0 iref dc 10u", "rref iref 0 1meg", "cref iref 0 1p",
             f"ven enx 0 pulse(0 {vdd} {ENABLE_AT} {EDGE} {EDGE} 1 2)", "ren enx en 1k"]
    for bit, level in enumerate(model.code_bits(band, model.BAND_BITS)):
        lines += [f"vk{bit} k{bit} 0 {vdd * level}", f"rk{bit} k{bit} band{bit} 1k"]
    for bit, level in enumerate(model.code_bits(bias_code, model.BIAS_BITS)):
        lines += [f"vt{bit} t{bit} 0 {vdd * level}", f"rt{bit} t{bit} bias{bit} 1k"]
    lines += ["vtn vtx 0 0.6", "rtn vtx vtune 10k",
              "xdut vdd 0 en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn gumtank",
              "ramp amp 0 1meg", "camp amp 0 10p"]
    for output in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"xm{output} 0 {output} 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u",
                  f"xw{output} {output} 0 cparasitic c=15f"]
    lines += [".control", "set num_threads=1",
              "save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.vbv)",
              f"tran 10p {CORE_END:.9g} 0 {MAX_STEP}",
              "let ip = v(xdut.ip)", "let in = v(xdut.in)", "let qp = v(xdut.qp)", "let qn = v(xdut.qn)",
              "let vbv = v(xdut.vbv)", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt ip in qp qn vbv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Core-pair reading
# -----------------------------------------------------------------------------
def core_reading(waves, window=CORE_WINDOW):
    """Frequency, I tank amplitude, tank common mode and VBV over the settled window."""
    time = waves["time"]
    try:
        reading = measure.tank_reading(time, waves["ip"], waves["in"], waves["qp"], waves["qn"], window)
    except measure.MeasureError as problem:
        raise BlockError(f"core pair: {problem}") from None
    part = time >= time[-1] - window
    _, frequencies = measure.cycle_frequencies(time[part], waves["ip"][part], waves["in"][part])
    third = len(frequencies) // 3
    drift = frequencies[-third:].mean() / frequencies[:third].mean() - 1
    if abs(drift) > SETTLED:
        raise BlockError(f"core pair: frequency still moving by {drift:+.2e} over the window")
    return {"frequency": reading["freq_mhz"] * 1e6,
            "amplitude": reading["amp_i"],
            "common_mode": float(np.mean(waves["ip"][part] + waves["in"][part]) / 2),
            "vbv": float(np.mean(waves["vbv"][part]))}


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


def calibrate(folder, vdd, bias_code, corner="", temperature=float("nan"), report=print):
    """Run the blocks, two ngspice at a time, and fit the model to them."""
    folder = Path(folder)
    inductance, resistance = model.inductor()

    # bank and small-signal varactor
    bank_log, small_log = _wait([
        spice.start(folder / "bank", "bank", bank_deck(vdd)),
        spice.start(folder / "varactor_guess", "varactor_guess",
                    varactor_deck("varactor_guess", GUESS_VBV, [0.0], VTUNE_POINTS)),
    ])
    capacitance, conductance, bank_ground = bank_result(bank_log)
    bank, residual = bank_model(capacitance, conductance)
    guess_cap, guess_loss, guess_ground = varactor_result(small_log, "varactor_guess", [0.0], VTUNE_POINTS)
    guess = model.Varactor(VTUNE_POINTS, [0.0], guess_cap, guess_loss)
    report(f"bank: off {bank.off_capacitance * 1e15:.2f} fF, bit steps "
           + ", ".join(f"{step * 1e15:.2f}" for step in bank.bit_capacitance)
           + f" fF, largest misfit of the other codes {residual * 1e15:.3f} fF")

    # core pair with ideal loads at both ends of the tuning range
    loads, jobs = [], []
    for band, vtune in CORE_POINTS:
        load_cap = bank.capacitance(band) + guess.capacitance(vtune)
        load_loss = bank.conductance(band) + guess.conductance(vtune)
        ground = bank_ground[0][band] + float(np.interp(vtune, VTUNE_POINTS, guess_ground[0]))
        loads.append((band, vtune, load_cap, load_loss))
        name = f"core_band{band}"
        jobs.append(spice.start(folder / name, name, core_deck(vdd, band, bias_code, load_cap, load_loss, ground)))
    _wait(jobs)
    core_runs, readings = [], []
    for (band, vtune, load_cap, load_loss), (name, path, _) in zip(loads, jobs):
        reading = core_reading(read_waves(path / "waves.txt", ["ip", "in", "qp", "qn", "vbv"]))
        readings.append(reading)
        core_runs.append(model.CoreRun(band, bias_code, load_cap, load_loss, reading["frequency"],
                                       reading["amplitude"]))
        report(f"core pair, band {band} load ({load_cap * 1e15:.1f} fF, {1e-3 / load_loss:.2f} kohm): "
               f"{reading['frequency'] / 1e6:.3f} MHz, {reading['amplitude'] * 1e3:.1f} mV, "
               f"common mode {reading['common_mode']:.3f} V, VBV {reading['vbv']:.3f} V")

    # varactor at the read VBV, small signal and at both tank amplitudes
    vbv = float(np.mean([reading["vbv"] for reading in readings]))
    amplitudes = [0.0] + sorted(reading["amplitude"] for reading in readings)
    if amplitudes[2] - amplitudes[1] < 1e-3:
        amplitudes = amplitudes[:2]
    parts = [amplitudes[:2], amplitudes[2:]]
    names = [f"varactor{index}" for index, part in enumerate(parts) if part]
    logs = _wait([spice.start(folder / name, name, varactor_deck(name, vbv, part, VTUNE_POINTS))
                  for name, part in zip(names, parts)])
    tables = [varactor_result(log, name, part, VTUNE_POINTS) for name, part, log in zip(names, parts, logs)]
    rows_cap = np.vstack([cap for cap, _, _ in tables])
    rows_loss = np.vstack([loss for _, loss, _ in tables])
    varactor = model.Varactor(VTUNE_POINTS, amplitudes, rows_cap, rows_loss)
    report("varactor at VBV {:.3f} V, fF at VTUNE 0.2 and 1.0 V: ".format(vbv)
           + "; ".join(f"{amplitude * 1e3:.0f} mV {row[0] * 1e15:.1f} to {row[-1] * 1e15:.1f}"
                       for amplitude, row in zip(amplitudes, rows_cap)))

    # fits
    core, coupling = model.fit_core(inductance, resistance, core_runs)
    gain, gains = model.fit_amplitude(inductance, resistance, core, core_runs)
    report(f"tank coil {inductance * 1e9:.3f} nH, {resistance:.3f} ohm; core capacitance {core * 1e15:.1f} fF, "
           f"coupling m {coupling:+.4f}, amplitude gain {gain:.4e} ("
           + ", ".join(f"{value:.4e}" for value in gains) + ")")
    return model.Model(corner, temperature, inductance, resistance, bank, varactor, core, coupling, gain,
                       notes={"bank_misfit": residual, "core_runs": core_runs, "readings": readings})
