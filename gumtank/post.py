# =============================================================================
# post.py  Figures of the quadrature, startup and core benches
# =============================================================================

import sys
from pathlib import Path

import numpy as np

from gumtank import cli, measure
from gumtank.waves import WaveformError, read_waves

# printed figures and their formats
FORMATS = {
    "t90_ns":          "{:.2f}",
    "freq_mhz":        "{:.4f}",
    "phase_error_deg": "{:.3f}",
    "lo_swing_pct":    "{:.2f}",
    "power_mw":        "{:.4f}",
    "amp_mv":          "{:.2f}",
}


class Table:
    """What was measured, with the reason wherever nothing was."""

    def __init__(self):
        self.rows = []

    def take(self, name, unit, function):
        try:
            value = function()
        except measure.MeasureError as error:
            self.rows.append([name, None, unit, str(error)])
            return None
        self.rows.append([name, float(value), unit, ""])
        return float(value)

    def note(self, name, unit, value, note=""):
        self.rows.append([name, value, unit, note])

    def write(self, path, title, printed):
        lines = [f"# {title}", f"{'quantity':<18} {'value':>12}  {'unit':<5} {'printed':<8} note"]
        for name, value, unit, note in self.rows:
            shown = "none" if value is None else f"{value:.6g}"
            mark = "yes" if name in printed else "no"
            lines.append(f"{name:<18} {shown:>12}  {unit:<5} {mark:<8} {note}".rstrip())
        path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
def quadrature(waves, vdd, table):
    """Figures of a settled run, or reasons why there are none."""
    time = waves["time"]
    figures, reasons = {}, []

    # settled tanks
    amp_i = table.take("amp_mv", "mV", lambda: 1e3 * measure.settled_amplitude(time, waves["ip"], waves["in"]))
    amp_q = table.take("amp_q_mv", "mV", lambda: 1e3 * measure.settled_amplitude(time, waves["qp"], waves["qn"]))

    # frequency and power
    # The amplitude must hold still over the whole settled window; the other
    # figures read only its last part, since the edge spacing and frequency
    # still creep for about 100 ns after the amplitude has settled.
    read = measure.READ_WINDOW
    freq = table.take("freq_mhz", "MHz", lambda: measure.frequency(time, waves["ip"], waves["in"], read))
    power = None
    if freq is not None:
        power = table.take("power_mw", "mW",
                           lambda: measure.supply_power(time, waves["supply"], vdd, 1e-6 / freq, read))
    else:
        table.note("power_mw", "mW", None, "no period from the I tank")

    # LO edge spacing
    outputs = ("lo_ip", "lo_qp", "lo_in", "lo_qn")
    errors = None
    try:
        errors = measure.edge_spacing_errors(time, *(waves[name] for name in outputs), vdd / 2, read)
    except measure.MeasureError as error:
        table.note("phase_error_deg", "deg", None, str(error))
    else:
        for name, value in zip(outputs[1:], errors):
            table.note(f"spacing_{name}_deg", "deg", float(value), "signed, after lo_ip")
        table.note("phase_error_deg", "deg", float(np.max(np.abs(errors))))

    # Tank quadrature, for the mismatch split between the cores and the
    # buffers. It goes to measure.txt only and gates nothing.
    i_diff, q_diff = waves["ip"] - waves["in"], waves["qp"] - waves["qn"]
    table.take("tank_phase_error_deg", "deg",
               lambda: measure.phase_error(time, i_diff, q_diff, -i_diff, -q_diff, 0.0, read))

    # LO swing
    swings = [table.take(f"swing_{name}_pct", "%", lambda name=name: measure.swing(time, waves[name], vdd, read))
              for name in outputs]
    lo_swing = None if None in swings else min(swings)
    table.note("lo_swing_pct", "%", lo_swing, "smallest of the four" if lo_swing is not None else "a swing has no figure")

    # gate on a settled run
    for name, value in (("I tank", amp_i), ("Q tank", amp_q)):
        if value is None:
            reasons.append(f"{name} amplitude has no figure, so no figure is printed")
    if reasons:
        return figures, reasons

    figures["amp_mv"] = amp_i
    if lo_swing is None:
        reasons.append("no LO swing")
    else:
        figures["lo_swing_pct"] = lo_swing
    if freq is None:
        reasons.append("no frequency, so no freq_mhz or power_mw")
    else:
        figures["freq_mhz"] = freq
        if power is None:
            reasons.append("no supply power")
        else:
            figures["power_mw"] = power
    if errors is None:
        reasons.append("no LO edge spacing, so no phase_error_deg")
    else:
        figures["phase_error_deg"] = float(np.max(np.abs(errors)))
    return figures, reasons


def startup(waves, vdd, table):
    """Start-up time from the EN edge and the settled I tank amplitude."""
    time = waves["time"]
    figures, reasons = {}, []

    # enable edge
    edges = measure.rising_edges(time, waves["en"], vdd / 2)
    enable = float(edges[0]) if len(edges) else None
    table.note("en_edge_ns", "ns", None if enable is None else enable * 1e9,
               "" if enable is not None else "en never rises through vdd/2")

    # settled amplitude and 90% times
    amp_i = table.take("amp_mv", "mV", lambda: 1e3 * measure.settled_amplitude(time, waves["ip"], waves["in"]))
    times = []
    for name, positive, negative in (("t90_i_ns", "ip", "in"), ("t90_q_ns", "qp", "qn")):
        if enable is None:
            table.note(name, "ns", None, "no enable edge")
            times.append(None)
            continue
        times.append(table.take(name, "ns", lambda positive=positive, negative=negative:
                                measure.startup_time(time, waves[positive], waves[negative], enable)))

    if amp_i is None:
        reasons.append("I tank amplitude has no figure")
    else:
        figures["amp_mv"] = amp_i
    if None in times:
        reasons.append("no start-up time on both tanks, so no t90_ns")
    else:
        figures["t90_ns"] = max(times)
        table.note("t90_ns", "ns", max(times), "later of the two tanks")
    return figures, reasons


def core(waves, vdd, table):
    """Tank quadrature of the core pair alone, from the differential zero crossings."""
    time = waves["time"]
    figures, reasons = {}, []
    i_diff, q_diff = waves["ip"] - waves["in"], waves["qp"] - waves["qn"]

    amp_i = table.take("amp_mv", "mV", lambda: 1e3 * measure.settled_amplitude(time, waves["ip"], waves["in"]))
    amp_q = table.take("amp_q_mv", "mV", lambda: 1e3 * measure.settled_amplitude(time, waves["qp"], waves["qn"]))
    freq = table.take("freq_mhz", "MHz", lambda: measure.frequency(time, waves["ip"], waves["in"]))
    error = table.take("phase_error_deg", "deg",
                       lambda: measure.phase_error(time, i_diff, q_diff, -i_diff, -q_diff, 0.0))

    for name, value in (("I tank amplitude", amp_i), ("Q tank amplitude", amp_q),
                        ("frequency", freq), ("tank phase error", error)):
        if value is None:
            reasons.append(f"{name} has no figure")
    if reasons:
        return figures, reasons
    figures.update(freq_mhz=freq, phase_error_deg=error, amp_mv=amp_i)
    return figures, reasons


# bench, its figures and the columns of waves.txt it reads
BENCHES = {
    "quadrature": (quadrature, ("ip", "in", "qp", "qn", "lo_ip", "lo_in", "lo_qp", "lo_qn", "supply")),
    "startup":    (startup,    ("ip", "in", "qp", "qn", "en")),
    "core":       (core,       ("ip", "in", "qp", "qn")),
}


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    try:
        arguments, vdd = cli.bench_arguments("python3 -m gumtank.post", "Print the figures of one bench run.", BENCHES, "waves.txt", argv)
    except cli.UsageError as error:
        print(error, file=sys.stderr)
        return 2

    def fail(message):
        print(f"{arguments.bench}: {message}", file=sys.stderr)
        return 2

    bench, columns = BENCHES[arguments.bench]
    folder = Path(arguments.folder)
    table = Table()
    try:
        waves = read_waves(folder / "waves.txt", columns)
    except WaveformError as error:
        if folder.is_dir():
            table.note("waves", "", None, str(error))
            table.write(folder / "measure.txt", f"{arguments.bench}, vdd {vdd} V", set())
        return fail(str(error))

    figures, reasons = bench(waves, vdd, table)
    window, read = measure.WINDOW * 1e9, measure.READ_WINDOW * 1e9
    table.write(folder / "measure.txt",
                f"{arguments.bench}, vdd {vdd} V, amplitude over the last {window:.0f} ns of waves.txt, "
                f"quadrature figures over the last {read:.0f} ns", set(figures))

    for name, style in FORMATS.items():
        if name in figures:
            print(f"{name} = {style.format(figures[name])}")
    for reason in reasons:
        print(f"{arguments.bench}: {reason}", file=sys.stderr)
    for name, value, _, note in table.rows:
        if value is None:
            print(f"{arguments.bench}: {name}: {note}", file=sys.stderr)
    return 2 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
