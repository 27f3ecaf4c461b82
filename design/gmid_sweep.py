#!/usr/bin/env python3
# =============================================================================
# gmid_sweep.py  gm/ID tables of sg13_lv devices at each corner
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
WIDTH_UM = 10.0
VDS = 0.3
QUANTITIES = ("ids", "gm", "gds", "cgg", "vdss")
OUT = kit.ROOT / "build" / "gmid"


def junctions(width_um):
    diffusion = 0.29
    return (f"ad={width_um * diffusion:.4g}p as={width_um * diffusion:.4g}p "
            f"pd={2 * (width_um + diffusion):.4g}u ps={2 * (width_um + diffusion):.4g}u")


def deck(corner, device):
    polarity = "n" if device == "nmos" else "p"
    lines = [f"gm/ID sweep {device} {corner['name']}", kit.header(corner).rstrip(),
             "vsup sup 0 {vdd}", "vgs gate 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        if polarity == "n":
            lines.append(f"vd{index} d{index} 0 {VDS}")
            lines.append(f"xm{index} d{index} gate 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u {junctions(WIDTH_UM)}")
        else:
            # gate and drain referred down from the supply
            lines.append(f"eg{index} g{index} 0 sup gate 1")
            lines.append(f"vd{index} d{index} sup {-VDS}")
            lines.append(f"xm{index} d{index} g{index} sup sup sg13_lv_pmos w={WIDTH_UM}u l={length}u {junctions(WIDTH_UM)}")
    saves = [f"@n.xm{index}.nsg13_lv_{device}[{quantity}]" for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc vgs 0.05 {corner['vdd']} 0.005",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {device}.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(path):
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    return names, data


# the slow process at low supply, hot: the other end of the headroom check
EXTRA_CORNERS = {"slow_hot": {"process": "ss", "vdd": 1.08, "temp": 105, "res": "wcs", "cap": "wcs"}}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, corner in {**kit.corners(), **EXTRA_CORNERS}.items():
        corner = dict(corner, name=name)
        for device in ("nmos", "pmos"):
            folder = OUT / "runs" / f"{name}_{device}"
            kit.run_ngspice(deck(corner, device), folder, "sweep")
            names, data = table(folder / f"{device}.txt")
            vgs = data[:, 0]
            rows = []
            for index, length in enumerate(LENGTHS_UM):
                column = {quantity: np.abs(data[:, names.index(f"@n.xm{index}.nsg13_lv_{device}[{quantity}]")])
                          for quantity in QUANTITIES}
                ids = np.maximum(column["ids"], 1e-15)
                gm = column["gm"]
                for point in range(len(vgs)):
                    rows.append((length, vgs[point], ids[point] / WIDTH_UM * 1e6, gm[point] / ids[point],
                                 gm[point] / max(column["gds"][point], 1e-15),
                                 gm[point] / (2 * np.pi * max(column["cgg"][point], 1e-18)) / 1e9,
                                 column["cgg"][point] / WIDTH_UM * 1e15, column["vdss"][point]))
            header = "l_um,vgs_v,id_ua_per_um,gm_id,gm_gds,ft_ghz,cgg_ff_per_um,vdsat_v"
            np.savetxt(OUT / f"{name}_{device}.csv", np.array(rows), delimiter=",", header=header,
                       comments="", fmt="%.6g")
            print(f"{name:5s} {device}: {OUT / f'{name}_{device}.csv'}")


if __name__ == "__main__":
    main()
