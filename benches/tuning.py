#!/usr/bin/env python3
# =============================================================================
# tuning.py  Bias trim from AMP, then every band's fine range
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import measure  # noqa: E402
from gumtank.waves import WaveformError, read_waves  # noqa: E402

# -----------------------------------------------------------------------------
# Procedure
# -----------------------------------------------------------------------------
TRIM_BAND     = 15
TRIM_VTUNE    = 1.0       # band 15 at the top of VTUNE is the lowest frequency, so the weakest tank
TRIM_TARGET   = 0.310     # V at AMP, differential peak
FINE_ENDS     = (0.2, 1.0)
ENABLE_AT     = 20e-9
START_TIME    = {"trim": 1.3e-6, "bands": 800e-9}   # first step, after start-up (AMP settles slower)
STEP_TIME     = {"trim": 300e-9, "bands": 150e-9}
READ_TIME     = 40e-9     # read at the end of every step
EDGE          = 200e-12
MAX_STEP      = "20p"


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


def pwl(levels, run):
    """A PWL source text for a staircase of levels, one a step, with real edges."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:]):
        switch = step_end(run, index)
        points += [(switch, levels[index]), (switch + EDGE, level)]
    return "pwl(" + " ".join(f"{time:.4g} {level:.4g}" for time, level in points) + ")"


def deck(run, bias_codes, band_codes, vtunes, vdd):
    """One transient with the codes and VTUNE stepped as a tester would."""
    gumtank = "\n".join(line for line in (ROOT / "circuits/gumtank.sp").read_text().splitlines()
                        if not line.lower().startswith(".include"))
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
    lines += [".control", "set num_threads=1",
              "save v(xdut.ip) v(xdut.in) v(amp)",
              f"tran 10p {step_end(run, len(vtunes) - 1):.4g} 0 {MAX_STEP}",
              "let ip = v(xdut.ip)", "let in = v(xdut.in)", "let amp = v(amp)",
              "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt ip in amp", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(name, text):
    """One ngspice run in a folder of its own under the bench's folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return name, folder, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT, text=True)


def finish(run):
    name, folder, process = run
    process.wait()
    failed = [line for line in (folder / f"{name}.log").read_text().splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line]
    if process.returncode != 0 or failed:
        raise SystemExit(f"tuning: ngspice failed in {name}: {failed[:1] or process.returncode}")
    return read_waves(folder / "waves.txt", ["time", "ip", "in", "amp"])


def simulate(name, text):
    return finish(start(name, text))


def step_end(run, index):
    return START_TIME[run] + index * STEP_TIME[run]


def window(waves, run, index):
    """The samples of one step's read window."""
    end = step_end(run, index)
    part = (waves["time"] > end - READ_TIME) & (waves["time"] <= end)
    return {name: values[part] for name, values in waves.items()}


# -----------------------------------------------------------------------------
# Trim, then the bands
# -----------------------------------------------------------------------------
def trim(vdd):
    codes = list(range(8))
    waves = simulate("trim", deck("trim", codes, [TRIM_BAND] * 8, [TRIM_VTUNE] * 8, vdd))
    print(f"{'bias':>4s} {'AMP mV':>7s} {'tank mV':>8s}")
    for code in codes:
        part = window(waves, "trim", code)
        amp = float(part["amp"].mean())
        tank = measure.settled_amplitude(part["time"], part["ip"], part["in"], READ_TIME - 2e-9)
        print(f"{code:4d} {amp * 1e3:7.1f} {tank * 1e3:8.1f}")
        if amp >= TRIM_TARGET:
            return code
    raise SystemExit(f"tuning: AMP short of {TRIM_TARGET * 1e3:.0f} mV at bias code 7, the part is rejected")


def bands(code, vdd):
    """Every band at each end of VTUNE, one transient an end, run side by side.

    VTUNE is held for the whole of a transient. A step in VTUNE kicks the
    varactor gate nodes through the varactor itself, and they settle through
    their bias resistors over about 120 ns, so stepping VTUNE as well would
    double the time a point needs.
    """
    runs = []
    for vtune in FINE_ENDS:
        text = deck("bands", [code] * 16, list(range(16)), [vtune] * 16, vdd)
        runs.append((vtune, start(f"bands_{vtune * 1000:.0f}mv", text)))

    table = {}
    try:
        for vtune, run in runs:
            waves = finish(run)
            for band in range(16):
                part = window(waves, "bands", band)
                frequency = measure.frequency(part["time"], part["ip"], part["in"], READ_TIME - 2e-9)
                amplitude = measure.settled_amplitude(part["time"], part["ip"], part["in"], READ_TIME - 2e-9)
                table[band, vtune] = (frequency, amplitude)
    finally:
        # a failed run ends its twin too
        for _, (_, _, process) in runs:
            if process.poll() is None:
                process.kill()
    return table


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        code = trim(vdd)
        table = bands(code, vdd)
    except (measure.MeasureError, WaveformError) as error:
        raise SystemExit(f"tuning: {error}")

    print(f"trimmed bias code {code}")
    print(f"{'band':>4s} {'VTUNE':>5s} {'MHz':>9s} {'amp mV':>7s}")
    for (band, vtune), (frequency, amplitude) in sorted(table.items()):
        print(f"{band:4d} {vtune:5.1f} {frequency:9.2f} {amplitude * 1e3:7.1f}")
    ranges = [(table[band, FINE_ENDS[0]][0], table[band, FINE_ENDS[1]][0]) for band in range(16)]
    print(f"cover_margin_mhz = {measure.cover_margin(ranges):.2f}")
    print(f"tuning_fall_mhz = {measure.tuning_fall(ranges):.2f}")
    for (band, vtune), (_, amplitude) in sorted(table.items()):
        print(f"amp_mv = {amplitude * 1e3:.1f}")


if __name__ == "__main__":
    main()
