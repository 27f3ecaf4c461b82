#!/usr/bin/env python3
# =============================================================================
# size.py  First-cut sizes from the gm/ID tables and budgets
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

TABLES = kit.ROOT / "build" / "gmid"

# -----------------------------------------------------------------------------
# Budgets
# -----------------------------------------------------------------------------
L_DIFF        = 14e-9     # H, tank inductor, differential
Q_COIL        = 10
F_CENTRE      = 900e6
UNIT_CURRENT  = 13e-6     # A per trim unit in each tail sink (1 uA units, 1:13 mirror)
BASE_UNITS    = 10        # trim steps of 10% or less
LOOP_MARGIN   = 1.2       # MP pair alone, band 8
GM_ID_CORE    = 18.5      # MC and MN, moderate inversion
HEADROOM_P    = 1.5       # uA/um at most in MP, for a lower output common mode
SINK_DENSITY  = 1.0       # uA/um at L = 1 um: vdsat near 0.1 V
FINGER_UM     = 10.0
REPLICA_AMPS  = 10e-6     # each replica branch in the bias block
TAIL_TARGET   = 0.2       # V, tail node set by the VBN replica
DRAIN_TARGET  = 0.4       # V, MN drain set by the VBC replica
MARGIN_V      = 0.05      # above vdsat at the trough of the swing


def units(code, band):
    return BASE_UNITS + code + (band >> 2 & 1) + 2 * (band >> 3 & 1)


def sink_current(code, band):
    return units(code, band) * UNIT_CURRENT


def tank_resistance(frequency):
    """Parallel loss of a series-loss coil, differential."""
    return Q_COIL * 2 * math.pi * frequency * L_DIFF * (frequency / F_CENTRE)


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
def size():
    nominal = sink_current(4, 8)
    pmos, nmos = Table("tt", "pmos", 0.13), Table("tt", "nmos", 0.13)
    gm_p = 2 * LOOP_MARGIN / tank_resistance(F_CENTRE)
    density_p = min(pmos.density_for_gm_id(gm_p / nominal), HEADROOM_P)
    width_p = FINGER_UM * fingers(nominal * 1e6 / density_p)
    density_n = nmos.density_for_gm_id(GM_ID_CORE)
    width_n = FINGER_UM * fingers(nominal * 1e6 / density_n)
    width_sink = nominal * 1e6 / SINK_DENSITY
    gm_c = nominal * nmos.at_density(nominal * 1e6 / width_n, "gm_id")
    capacitance_b = gm_c / (2 * math.pi * F_CENTRE) * 1.7
    replica = width_n * REPLICA_AMPS / nominal
    sizes = {
        "MP":      (f"{width_p:.0f}u", "0.13u", f"{nominal * 1e6 / width_p:.2f} uA/um, gm {gm_p * 1e3:.2f} mS or more for loop gain {LOOP_MARGIN}"),
        "MC, MN":  (f"{width_n:.0f}u", "0.13u", f"gm/ID {GM_ID_CORE:.0f}, gm {gm_c * 1e3:.2f} mS"),
        "sink":    (f"{width_sink:.0f}u", "1u", f"{SINK_DENSITY} uA/um, {nominal * 1e6:.0f} uA at bias 4, band 8"),
        "replica": (f"{replica:.2f}u", "0.13u", f"MN and MC at {REPLICA_AMPS * 1e6:.0f} uA, same density"),
        "CA = CB": (f"{math.ceil(capacitance_b * 1e13) / 10:.1f}p", "", "1/(w CB) well under 1/gmc"),
    }
    print("First-cut sizes (tt)")
    print(f"  {'device':8s} {'W or C':>8s} {'L':>6s}  reason")
    for name, (width, length, reason) in sizes.items():
        print(f"  {name:8s} {width:>8s} {length:>6s}  {reason}")
    return width_p, width_n, width_sink, replica


# -----------------------------------------------------------------------------
# Slow-corner stack at the trough of the swing
# -----------------------------------------------------------------------------
def stack(width_p, width_n, width_sink, replica):
    print("\nSlow-corner stack, 1.08 V, margin above vdsat at the trough (V)")
    print(f"  {'temp':>5s} {'code':>4s} {'band':>4s} {'amp':>5s} {'out':>6s} {'S':>6s} {'T':>6s}"
          f" {'MP':>6s} {'MC':>6s} {'MN':>6s} {'sink':>6s}")
    worst = math.inf
    for corner, temp in (("slow", -40), ("slow_hot", 105)):
        pmos, nmos = Table(corner, "pmos", 0.13), Table(corner, "nmos", 0.13)
        sink = Table(corner, "nmos", 1.0)
        vdd = 1.08
        for code, band in ((0, 0), (7, 15)):
            current = sink_current(code, band)
            density_n = current * 1e6 / width_n
            density_rep = REPLICA_AMPS * 1e6 / replica
            shift = nmos.at_density(density_rep, "vgs") - nmos.at_density(density_n, "vgs")
            tail = TAIL_TARGET + shift
            drain = DRAIN_TARGET + shift
            out = vdd - pmos.at_density(current * 1e6 / width_p, "vgs")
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


# -----------------------------------------------------------------------------
# Tank capacitors, from block-bench figures at slow
# -----------------------------------------------------------------------------
UNIT_SIDE      = 8.97      # um, band bank unit MIM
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
MIM_DENSITY    = 1.5       # fF/um2 at typical
MIM_EDGE       = 0.04      # fF/um at typical
CAP_SLOW       = 1.098     # MIM at slow against typical
FREQ_BAND_15   = 756e6     # Hz, slow, 105 C, band 15, VTUNE 1.0 V (loopgain deck)


def mim(side):
    return MIM_DENSITY * side * side + 4 * MIM_EDGE * side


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
    print("\nTank capacitors (slow)")
    sides = bit_sides()
    steps = UNIT_STEPS["slow"][1]
    for bit, side in enumerate(sides):
        print(f"  bit {bit} unit  {side:7.3f} um  step {steps[bit]:.2f} fF a unit with equal units")

    # fine range scales with the varactor and falls with the largest band step
    mean_step = steps[3]
    units = math.ceil(VARACTOR_UNITS * FINE_TARGET / FINE_BEFORE * mean_step / STEP_BEFORE)
    coupling = COUPLING_SIDE * math.sqrt(units / VARACTOR_UNITS)
    print(f"  varactor  m={units} a side, coupling {coupling:.2f} um, for {FINE_TARGET} LSB")

    # band 15 must not grow, and the added varactor loss is paid for in frequency
    added = VARACTOR_MAX * (units / VARACTOR_UNITS - 1)
    coil_q = Q_COIL * FREQ_BAND_15 / F_CENTRE
    loss = added * coil_q / VARACTOR_Q
    bank = sum(2 ** bit * (mim(side) / mim(UNIT_SIDE) - 1) * steps[3] for bit, side in enumerate(sides))
    cut = (added + loss + bank) / CAP_SLOW
    fixed = math.floor(math.sqrt((mim(FIXED_SIDE) - cut) / MIM_DENSITY) * 10) / 10
    print(f"  fixed cap {fixed:.1f} um ({mim(fixed):.0f} fF at tt), cut {cut:.0f} fF: varactor {added:.0f}, "
          f"its loss {loss:.0f}, bank {bank:.0f} fF at slow")


if __name__ == "__main__":
    stack(*size())
    tank_capacitors()
