#!/usr/bin/env python3
# =============================================================================
# power.py  Supply power of each block from one transient
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import measure, spice  # noqa: E402
from gumtank.waves import WaveformError, read_waves  # noqa: E402

STOP      = 500e-9
MAX_STEP  = "26p"    # as the quadrature deck
BLOCKS    = {"xbias": "bias, common-mode loops, hold", "xcore": "core pair",
             "xki": "band bank, I", "xkq": "band bank, Q", "xamp": "amplitude detector",
             "xbi": "LO buffer pair, I", "xbq": "LO buffer pair, Q"}


def split_supply(text):
    """The top level with each block's VDD pin on a 0 V source of its own."""
    lines, sources = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "vdd" in fields[1:-1]:
            name = fields[0].lower()
            fields = [f"vdd_{name}" if field == "vdd" else field for field in fields]
            sources.append(f"vs_{name} vdd vdd_{name} dc 0")
            line = " ".join(fields)
        if line.lower().startswith(".ends"):
            lines += sources
        lines.append(line)
    if not sources:
        raise SystemExit("power: no block of the top level has a vdd pin")
    return "\n".join(lines), [source.split()[0] for source in sources]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    top, sources = split_supply(spice.top_level())
    rig = (ROOT / "benches/rig.inc").read_text()
    probes = " ".join(f"i(v.xdut.{source})" for source in sources)
    names = [source[3:] for source in sources]
    deck = "\n".join([
        "Gumtank supply power by block",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        top,
        f".param band={os.environ.get('SIGNOFF_BAND', 8)} bias={os.environ.get('SIGNOFF_BIAS', 4)} vtune=0.6 en_static=0",
        rig,
        ".control", "set num_threads=1",
        f"save v(xdut.ip) v(xdut.in) i(vdd) {probes}",
        f"tran 10p {STOP:.4g} 0 {MAX_STEP}",
        "let ip = v(xdut.ip)", "let in = v(xdut.in)", "let total = -i(vdd)",
        *[f"let {name} = i(v.xdut.vs_{name})" for name in names],
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata waves.txt ip in total {' '.join(names)}", ".endc", ".end"]) + "\n"
    try:
        spice.run(folder, "power", deck)
    except spice.SpiceError as error:
        raise SystemExit(f"power: {error}")

    try:
        waves = read_waves(folder / "waves.txt", ["ip", "in", "total", *names])
        period = 1e-6 / measure.frequency(waves["time"], waves["ip"], waves["in"])
        total = measure.supply_power(waves["time"], waves["total"], vdd, period)
        shares = {name: vdd * measure.mean_current(waves["time"], waves[name], period) * 1e3 for name in names}
    except (measure.MeasureError, WaveformError) as error:
        raise SystemExit(f"power: {error}")

    print(f"{'block':<8} {'function':<32} {'uA':>7} {'mW':>7}")
    for name, power in shares.items():
        # round first, so that a block drawing nothing prints 0.0 rather than -0.0
        print(f"{name:<8} {BLOCKS.get(name, 'LO buffers'):<32} {round(power / vdd * 1e3, 1) + 0.0:7.1f} "
              f"{round(power, 4) + 0.0:7.4f}")
    rest = total - sum(shares.values())
    print(f"{'':<8} {'total':<32} {total / vdd * 1e3:7.1f} {total:7.4f}")
    print(f"power_mw = {total:.4f}")
    print(f"unassigned_uw = {round(rest * 1e3, 2) + 0.0:.2f}")


if __name__ == "__main__":
    main()
