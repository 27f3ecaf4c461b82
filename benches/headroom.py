#!/usr/bin/env python3
# =============================================================================
# headroom.py  Core stack margins at the extremes of the swing
# =============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import spice  # noqa: E402

STOP     = 450e-9    # the slow corner's tanks settle within 1 mV by 400 ns
WINDOW   = 100e-9    # the settled swing at the end of the run
MAX_STEP = "26p"    # as the quadrature deck

# I core devices by kind, gate net and the two channel nets: in the flat
# extraction (x1/n becomes x1_n) and in the schematic's colpitts_core
EXTRACTED = {
    "mp": ("sg13_lv_pmos", "xi_gpp", {"ip", "vdd"}),
    "mc": ("sg13_lv_nmos", "gip", {"ip", "xi_sp"}),
    "mn": ("sg13_lv_nmos", "xi_gnp", {"xi_sp", "itp"}),
}
SCHEMATIC = {
    "mp": ("sg13_lv_pmos", "gpp", {"outp", "vdd"}),
    "mc": ("sg13_lv_nmos", "cgp", {"outp", "sp"}),
    "mn": ("sg13_lv_nmos", "gnp", {"sp", "tp"}),
}


def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            inside = True
            continue
        if inside and fields and fields[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise SystemExit(f"headroom: no subcircuit {name} in the netlist")


def probe(lines, model, gate, channel):
    """The first device of a kind whose gate and channel nets match."""
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[5] != model:
            continue
        drain, gate_net, source = fields[1:4]
        if gate_net == gate and {drain, source} == channel:
            return fields[0].lower()
    raise SystemExit(f"headroom: no {model} with gate {gate} between {sorted(channel)}")


def names(netlist):
    """The OSDI device of MP, MC and MN of the I core, in the schematic or the extraction."""
    text = Path(netlist).read_text()
    core = subckt(text, "qvco_core")
    if any(line.split()[-1] == "colpitts_core" for line in core):
        lines, table, prefix = subckt(text, "colpitts_core"), SCHEMATIC, "xdut.xcore.xi"
    else:
        lines, table, prefix = core, EXTRACTED, "xdut.xcore"
    return {label: f"@n.{prefix}.{probe(lines, model, gate, channel)}.n{model}"
            for label, (model, gate, channel) in table.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    probes = names(os.environ["SIGNOFF_NETLIST"])
    probes["sink"] = "@n.xdut.xbias.xmtip.nsg13_lv_nmos"
    top = spice.top_level()
    rig = (ROOT / "benches/rig.inc").read_text()
    band, bias = os.environ.get("SIGNOFF_BAND", "0"), os.environ.get("SIGNOFF_BIAS", "0")
    start = STOP - WINDOW
    control = [".control", "set num_threads=1", "save v(xdut.ip) v(xdut.in)"]
    control += [f"save {device}[vds] {device}[vdss]" for device in probes.values()]
    control += [f"tran 10p {STOP:.4g} 0 {MAX_STEP}"]
    for label, device in probes.items():
        control += [f"let margin_{label} = abs({device}[vds]) - abs({device}[vdss])",
                    f"meas tran {label}_min min margin_{label} from={start:.4g} to={STOP:.4g}",
                    f"let margin_{label}_mv = {label}_min*1e3"]
    control += ["let tank = v(xdut.ip) - v(xdut.in)",
                f"meas tran tank_max max tank from={start:.4g} to={STOP:.4g}",
                f"meas tran tank_min min tank from={start:.4g} to={STOP:.4g}",
                "let amp_mv = (tank_max - tank_min)/2*1e3",
                "print margin_mp_mv margin_mc_mv margin_mn_mv margin_sink_mv amp_mv", ".endc", ".end"]
    deck = "\n".join(["Gumtank stack headroom", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", top,
                      f".param band={band} bias={bias} vtune=0.6 en_static=0", rig, *control]) + "\n"
    try:
        log = spice.run(folder, "headroom", deck)
    except spice.SpiceError as error:
        raise SystemExit(f"headroom: {error}")

    figures = dict(re.findall(r"^(margin_\w+_mv|amp_mv)\s*=\s*(\S+)", log, re.M))
    expected = ["margin_mp_mv", "margin_mc_mv", "margin_mn_mv", "margin_sink_mv", "amp_mv"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise SystemExit(f"headroom: ngspice printed no {', '.join(missing)}")
    for name in expected:
        print(f"{name} = {float(figures[name]):.2f}")


if __name__ == "__main__":
    main()
