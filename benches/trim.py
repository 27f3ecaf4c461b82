#!/usr/bin/env python3
# =============================================================================
# trim.py  Tester's trim procedure on the tank model
# =============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gumtank import block_runs, model, spice, trim  # noqa: E402
from gumtank.waves import WaveformError  # noqa: E402

MODEL_BIAS = 4     # core-pair runs at the nominal bias code


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        tank = block_runs.calibrate_here(vdd, MODEL_BIAS)
    except (block_runs.BlockError, model.ModelError, spice.SpiceError, WaveformError) as error:
        spice.cpu_note()
        raise SystemExit(f"trim: model: {error}")
    spice.cpu_note()

    # every figure below is a model estimate
    for band in (0, 8, 15):
        print(f"quadrature sensitivity at band {band}, VTUNE 0.6 V, bias {MODEL_BIAS}: "
              f"{tank.quadrature_sensitivity(band, 0.6, MODEL_BIAS):+.2f} deg for 1% more capacitance on the Q tank")

    try:
        result = trim.trim(model.Part(tank))
    except trim.TrimError as error:
        for question in error.log:
            print(f"  {question}")
        raise SystemExit(f"trim: {error}")
    for question in result.log:
        print(question)
    print(f"trimmed codes (model estimate): band {result.band}, bias {result.bias}")
    print(f"freq_measurements = {result.frequency_measurements}")
    print(f"margin_mhz = {result.margin_mhz:.3f}")


if __name__ == "__main__":
    main()
