#!/usr/bin/env python3
# =============================================================================
# size.py  First-cut sizes from the gm/ID tables, against the circuit
# =============================================================================

import functools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

sys.path.insert(0, str(kit.ROOT))
from gumtank import model  # noqa: E402

TABLES   = kit.ROOT / "build" / "gmid"
CIRCUITS = kit.ROOT / "circuits"


# -----------------------------------------------------------------------------
# Netlist values
# -----------------------------------------------------------------------------
@functools.cache
def netlist(file):
    path = CIRCUITS / file
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    return path.read_text().replace("\n+", " ")


def device(file, name):
    """Instance parameters of one device in a file of circuits/, in SI units."""
    found = [line.split("$")[0].split() for line in netlist(file).splitlines()
             if line.split() and line.split()[0].lower() == name]
    if len(found) != 1:
        raise SystemExit(f"circuits/{file}: {len(found)} instances named {name}, one expected")
    try:
        return {key.lower(): model.spice_number(value)
                for key, value in (field.split("=", 1) for field in found[0] if "=" in field)}
    except model.ModelError as error:
        raise SystemExit(f"circuits/{file}, {name}: {error}")


def size_um(file, name, key="w"):
    parameters = device(file, name)
    if key not in parameters:
        raise SystemExit(f"circuits/{file}, {name}: no {key}=")
    return parameters[key] * 1e6


def mirror_ratio(file, output, diode):
    # a width ratio is a current ratio only at equal lengths
    if size_um(file, output, "l") != size_um(file, diode, "l"):
        raise SystemExit(f"circuits/{file}: {output} and {diode} differ in length")
    return size_um(file, output) / size_um(file, diode)


# -----------------------------------------------------------------------------
# Tail current and coil of the circuit
# -----------------------------------------------------------------------------
IREF = 10e-6    # A, into the pin, as the port table gives it

# units of a tenth of the pmos diode, which carries a copy of IREF
DIODE_UNITS  = 10
COPY         = IREF * mirror_ratio("bias.sp", "xmrp", "xmref")
BASE_UNITS   = DIODE_UNITS * mirror_ratio("bias.sp", "xmpb", "xmpd")
BIAS_UNITS   = [DIODE_UNITS * mirror_ratio("bias.sp", f"xmp{bit}", "xmpd") for bit in range(model.BIAS_BITS)]
SLICE_UNITS  = [DIODE_UNITS * mirror_ratio("bias.sp", f"xmpk{bit}", "xmpd") for bit in range(model.BAND_BITS)]

# the master diode sinks every unit
MASTER_UNIT  = COPY / DIODE_UNITS
SINK_RATIO   = mirror_ratio("bias.sp", "xmtip", "xmmd")
UNIT_CURRENT = MASTER_UNIT * SINK_RATIO
REPLICA_AMPS = COPY * mirror_ratio("bias.sp", "xmpn", "xmpd")

INDUCTANCE, SERIES_LOSS = model.inductor()

# -----------------------------------------------------------------------------
# Budgets
# -----------------------------------------------------------------------------
F_CENTRE      = 900e6
NOMINAL       = (4, 8)    # bias code, band
LOOP_MARGIN   = 1.2       # MP pair alone, band 8
GM_ID_CORE    = 18.5      # MC and MN, moderate inversion
HEADROOM_P    = 1.5       # uA/um at most in MP, for a lower output common mode
SINK_DENSITY  = 1.0       # uA/um at L = 1 um: vdsat near 0.1 V
FINGER_UM     = 10.0
CB_FACTOR     = 1.7       # 1/(w CB) against 1/gmc
TAIL_TARGET   = 0.17      # V, tail node set by the VBN replica, at typical
DRAIN_TARGET  = 0.42      # V, MN drain set by the VBC replica, at typical
CM_DROP       = 0.39      # V, VREF below VDD at typical, held at the tank common mode by the loop
MARGIN_V      = 0.05      # above vdsat at the trough of the swing


def units(code, band):
    return (BASE_UNITS
            + sum(unit * bit for unit, bit in zip(BIAS_UNITS, model.code_bits(code, model.BIAS_BITS)))
            + sum(unit * bit for unit, bit in zip(SLICE_UNITS, model.code_bits(band, model.BAND_BITS))))


def sink_current(code, band):
    return units(code, band) * UNIT_CURRENT


def tank_resistance(frequency):
    """Parallel loss of the series-loss coil, differential."""
    return 1 / model.coil_conductance(INDUCTANCE, SERIES_LOSS, frequency)


def circuit():
    print("Tail current and coil in circuits/")
    print(f"  {'unit current':22s} {UNIT_CURRENT * 1e6:6.2f} uA a sink, {MASTER_UNIT * 1e6:.3f} uA in the master,"
          f" sinks {SINK_RATIO:.1f} times the master")
    print(f"  {'base units':22s} {BASE_UNITS:6.3f}")
    print(f"  {'BIAS units, bit 0 up':22s} " + " ".join(f"{unit:6.3f}" for unit in BIAS_UNITS))
    print(f"  {'BAND slices, bit 0 up':22s} " + " ".join(f"{unit:6.3f}" for unit in SLICE_UNITS))
    for code, band in ((0, 0), NOMINAL, (0, 15), (7, 15)):
        label = f"tail, bias {code}, band {band}"
        print(f"  {label:22s} {units(code, band):6.3f} units, {sink_current(code, band) * 1e6:.1f} uA a sink")
    print(f"  {'replica branches':22s} {REPLICA_AMPS * 1e6:6.2f} uA")
    print(f"  {'coil':22s} {INDUCTANCE * 1e9:6.2f} nH differential, {SERIES_LOSS:.2f} ohm series,"
          f" Q {model.coil_quality(INDUCTANCE, SERIES_LOSS, F_CENTRE):.2f} and {tank_resistance(F_CENTRE):.0f} ohm"
          f" parallel at {F_CENTRE / 1e6:.0f} MHz")


# -----------------------------------------------------------------------------
# gm/ID tables
# -----------------------------------------------------------------------------
class Table:
    def __init__(self, corner, device, length_um):
        path = TABLES / f"{corner}_{device}.csv"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run design/gmid_sweep.py first")
        data = np.loadtxt(path, delimiter=",", skiprows=1)
        rows = data[np.isclose(data[:, 0], length_um)]
        order = np.argsort(rows[:, 2])
        self.rows = rows[order]

    def at_density(self, density, column):
        names = ["l", "vgs", "density", "gm_id", "gm_gds", "ft", "cgg", "vdsat"]
        return float(np.interp(density, self.rows[:, 2], self.rows[:, names.index(column)]))

    def density_for_gm_id(self, gm_id):
        # gm/ID falls as density rises
        return float(np.interp(-gm_id, -self.rows[:, 3], self.rows[:, 2]))


def fingers(width_um):
    return max(1, math.ceil(width_um / FINGER_UM - 0.05))


# -----------------------------------------------------------------------------
# Sizing at typical
# -----------------------------------------------------------------------------
MIM_DENSITY    = 1.5       # fF/um2 at typical
MIM_EDGE       = 0.04      # fF/um at typical


# devices of the first-cut rows in circuits/
BUILT = {
    "MP":      ("colpitts_core.sp", "xmpp"),
    "MC":      ("colpitts_core.sp", "xmcp"),
    "MN":      ("colpitts_core.sp", "xmnp"),
    "sink":    ("bias.sp",          "xmtip"),
    "replica": ("bias.sp",          "xmnr"),
    "CA":      ("colpitts_core.sp", "xcap"),
    "CB":      ("colpitts_core.sp", "xcbp"),
}


def mim(side):
    return MIM_DENSITY * side * side + 4 * MIM_EDGE * side


def size():
    """First-cut sizes at the nominal codes, printed beside the circuit's own."""
    nominal = sink_current(*NOMINAL)
    pmos, nmos = Table("tt", "pmos", 0.13), Table("tt", "nmos", 0.13)

    # first cut
    gm_p = 2 * LOOP_MARGIN / tank_resistance(F_CENTRE)
    density_p = min(pmos.density_for_gm_id(gm_p / nominal), HEADROOM_P)
    width_p = FINGER_UM * fingers(nominal * 1e6 / density_p)
    density_n = nmos.density_for_gm_id(GM_ID_CORE)
    width_n = FINGER_UM * fingers(nominal * 1e6 / density_n)
    width_sink = nominal * 1e6 / SINK_DENSITY
    replica = width_n * REPLICA_AMPS / nominal
    gm_c = nominal * nmos.at_density(nominal * 1e6 / width_n, "gm_id")
    capacitance_b = gm_c / (2 * math.pi * F_CENTRE) * CB_FACTOR

    # circuit
    built = {name: size_um(*where) for name, where in BUILT.items()}
    lengths = {name: f"{size_um(*where, 'l'):g}u" for name, where in BUILT.items() if name not in ("CA", "CB")}
    for name in ("CA", "CB"):
        built[name] = mim(built[name]) * 1e-3
    gm_mc = nominal * nmos.at_density(nominal * 1e6 / built["MC"], "gm_id")
    cb_factor = 2 * math.pi * F_CENTRE * built["CB"] * 1e-12 / gm_mc
    sizes = {
        "MP":      (f"{width_p:.0f}u", f"{built['MP']:.0f}u",
                    f"{HEADROOM_P} uA/um at most, gm {gm_p * 1e3:.2f} mS for loop gain {LOOP_MARGIN};"
                    f" {nominal * 1e6 / built['MP']:.2f} uA/um built"),
        "MC":      (f"{width_n:.0f}u", f"{built['MC']:.0f}u",
                    f"gm/ID {GM_ID_CORE}; gm {gm_mc * 1e3:.2f} mS at {nominal * 1e6 / built['MC']:.2f} uA/um built"),
        "MN":      (f"{width_n:.0f}u", f"{built['MN']:.0f}u", "as MC"),
        "sink":    (f"{width_sink:.0f}u", f"{built['sink']:.0f}u",
                    f"{SINK_DENSITY} uA/um; {nominal * 1e6 / built['sink']:.2f} uA/um built"),
        "replica": (f"{replica:.2f}u", f"{built['replica']:.2f}u",
                    f"MN's density at {REPLICA_AMPS * 1e6:.0f} uA; {REPLICA_AMPS * 1e6 / built['replica']:.2f}"
                    f" against MN's {nominal * 1e6 / built['MN']:.2f} uA/um built"),
        "CB":      (f"{capacitance_b * 1e12:.2f}p", f"{built['CB']:.2f}p",
                    f"1/(w CB) at 1/{CB_FACTOR} of 1/gmc; 1/{cb_factor:.2f} built"),
        "CA":      (f"{capacitance_b * 1e12:.2f}p", f"{built['CA']:.2f}p",
                    f"CA = CB; CA/CB {built['CA'] / built['CB']:.2f} built"),
    }
    print(f"\nFirst-cut sizes (tt, bias {NOMINAL[0]}, band {NOMINAL[1]}, {nominal * 1e6:.1f} uA a sink)"
          " against circuits/")
    print(f"  {'device':8s} {'first cut':>9s} {'circuit':>9s} {'L':>6s}  first-cut rule; as built")
    for name, (first, circuit_value, reason) in sizes.items():
        print(f"  {name:8s} {first:>9s} {circuit_value:>9s} {lengths.get(name, ''):>6s}  {reason}")
    return built["MP"], built["MN"], built["sink"], built["replica"]


# -----------------------------------------------------------------------------
# Slow-corner stack at the trough of the swing
# -----------------------------------------------------------------------------
def stack(width_p, width_n, width_sink, replica):
    vdd = kit.corners()["slow"]["vdd"]
    print(f"\nSlow-corner stack of the circuit's sizes, {vdd} V, margin above vdsat at the trough (V)")
    print(f"  {'temp':>5s} {'code':>4s} {'band':>4s} {'amp':>5s} {'out':>6s} {'S':>6s} {'T':>6s}"
          f" {'MP':>6s} {'MC':>6s} {'MN':>6s} {'sink':>6s}")
    worst = math.inf
    for corner, temp in (("slow", -40), ("slow_hot", 105)):
        pmos, nmos = Table(corner, "pmos", 0.13), Table(corner, "nmos", 0.13)
        sink = Table(corner, "nmos", 1.0)
        for code, band in ((0, 0), (7, 15)):
            current = sink_current(code, band)
            density_n = current * 1e6 / width_n
            density_rep = REPLICA_AMPS * 1e6 / replica
            shift = nmos.at_density(density_rep, "vgs") - nmos.at_density(density_n, "vgs")
            tail = TAIL_TARGET + shift
            drain = DRAIN_TARGET + shift
            out = vdd - CM_DROP
            for amplitude in (0.30, 0.443):
                margin_p = (vdd - out - amplitude / 2) - pmos.at_density(current * 1e6 / width_p, "vdsat")
                margin_c = (out - amplitude / 2) - (drain - amplitude / 4) - nmos.at_density(density_n, "vdsat")
                margin_n = (drain - amplitude / 4) - tail - nmos.at_density(density_n, "vdsat")
                margin_s = tail - sink.at_density(current * 1e6 / width_sink, "vdsat")
                margins = (margin_p, margin_c, margin_n, margin_s)
                worst = min(worst, *margins)
                flags = "".join(" <" if value < MARGIN_V else "  " for value in margins)
                print(f"  {temp:5d} {code:4d} {band:4d} {amplitude:5.3f} {out:6.3f} {drain:6.3f} {tail:6.3f}"
                      + "".join(f" {value:6.3f}" for value in margins) + flags)
    print(f"  worst margin {worst:.3f} V against {MARGIN_V} V required")
    print("  an estimate at the first cut's swing; the headroom bench rows are the check (design notes, section 6)")


# -----------------------------------------------------------------------------
# Tank capacitors, from block-bench figures at slow
# -----------------------------------------------------------------------------
UNIT_SIDE      = size_um("band_bank.sp", "xcp3a")   # um, band bank unit MIM
PLATE_SHARE    = 0.05      # bottom plate of a MIM, of its capacitance
MIM_GRID       = 0.005     # um
# unit MIM (fF) and step per unit of each bit (fF, differential) with equal
# units, from the band_bank bench
UNIT_STEPS = {
    "slow": (134.0, (55.82, 57.39, 57.88, 58.08)),
    "tt":   (122.1, (50.43, 51.93, 52.39, 52.57)),
    "fast": (109.3, (45.03, 46.46, 46.90, 47.07)),
}

FINE_TARGET    = 2.8       # LSB at slow: the 2.6 row with 0.2 to spare
FINE_BEFORE    = 2.176     # LSB at slow with 16 varactor units and equal bank units (run E)
STEP_BEFORE    = 62.47     # fF, the 7 to 8 step then, the largest (band_bank bench, slow)
VARACTOR_UNITS = 16
COUPLING_SIDE  = 48.6      # um, coupling MIM for 16 units, 4x the varactor maximum
VARACTOR_MAX   = 411.3     # fF, 16 units at VTUNE 1.0 V, slow, 105 C (varactor bench)
VARACTOR_Q     = 64        # at VTUNE 1.0 V, slow, 105 C, 20 units
FIXED_SIDE     = 14.7      # um, fixed tank MIM before
CAP_SLOW       = 1.098     # MIM at slow against typical
FREQ_BAND_15   = 756e6     # Hz, slow, 105 C, band 15, VTUNE 1.0 V (loopgain deck)


def bit_sides():
    """Unit side of each bit, so every bit steps by as much per unit as bit 3.

    A side's step is Cm^2 / (2 (Cm + Cx)), with Cx the off-state load of the
    middle node, read back from the bit's step with equal units. The area is
    the mean of the three corners.
    """
    sides = []
    for bit in range(4):
        areas = []
        for unit, steps in UNIT_STEPS.values():
            load = unit ** 2 / (2 * steps[bit]) - unit
            low, high = 1.0, 1.2
            for _ in range(60):
                area = (low + high) / 2
                mim_cap = area * unit
                plate = PLATE_SHARE * (area - 1) * unit
                if mim_cap ** 2 / (2 * (mim_cap + load + plate)) > steps[3]:
                    high = area
                else:
                    low = area
            areas.append(low)
        sides.append(round(UNIT_SIDE * math.sqrt(sum(areas) / len(areas)) / MIM_GRID) * MIM_GRID)
    return sides


def tank_capacitors():
    print("\nTank capacitors (slow) against circuits/")
    print(f"  {'part':10s} {'first cut':>10s} {'circuit':>10s}  reason")
    sides = bit_sides()
    steps = UNIT_STEPS["slow"][1]
    for bit, side in enumerate(sides):
        label = f"bit {bit} unit"
        print(f"  {label:10s} {side:7.3f} um {size_um('band_bank.sp', f'xcp{bit}a'):7.3f} um"
              f"  step {steps[bit]:.2f} fF a unit with equal units")

    # fine range scales with the varactor and falls with the largest band step
    mean_step = steps[3]
    units = math.ceil(VARACTOR_UNITS * FINE_TARGET / FINE_BEFORE * mean_step / STEP_BEFORE)
    coupling = COUPLING_SIDE * math.sqrt(units / VARACTOR_UNITS)
    built_units = device("varactor.sp", "xvp").get("m", 1)
    print(f"  {'varactor':10s} {f'm={units}':>10s} {f'm={built_units:.0f}':>10s}  {FINE_TARGET} LSB, a side")
    print(f"  {'coupling':10s} {coupling:7.2f} um {size_um('varactor.sp', 'xcp'):7.2f} um  4x the varactor maximum")

    # band 15 must not grow, and the added varactor loss is paid for in frequency
    added = VARACTOR_MAX * (units / VARACTOR_UNITS - 1)
    coil_q = model.coil_quality(INDUCTANCE, SERIES_LOSS, FREQ_BAND_15)
    loss = added * coil_q / VARACTOR_Q
    bank = sum(2 ** bit * (mim(side) / mim(UNIT_SIDE) - 1) * steps[3] for bit, side in enumerate(sides))
    cut = (added + loss + bank) / CAP_SLOW
    fixed = math.floor(math.sqrt((mim(FIXED_SIDE) - cut) / MIM_DENSITY) * 10) / 10
    print(f"  {'fixed cap':10s} {fixed:7.1f} um {size_um('gumtank.sp', 'xfi'):7.1f} um  {mim(fixed):.0f} fF at tt,"
          f" cut {cut:.0f} fF: varactor {added:.0f}, its loss {loss:.0f}, bank {bank:.0f} fF at slow")


if __name__ == "__main__":
    circuit()
    stack(*size())
    tank_capacitors()
