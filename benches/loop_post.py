#!/usr/bin/env python3
"""Loop figures from the wrdata files that int1_loop and int2_loop write."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid.measure import (MeasureError, phase_margin, read_figures,  # noqa: E402
                            read_wrdata, tian_loop_gain, unity_gain_frequency)

CM_TOLERANCE_V = 0.05


def loop_gain(folder, name):
    frequency, (vx, vy) = read_wrdata(folder / f"{name}_v.dat", 2)
    frequency_i, (iv,) = read_wrdata(folder / f"{name}_i.dat", 1)
    if frequency.shape != frequency_i.shape or (abs(frequency - frequency_i) > 1e-6 * frequency).any():
        raise MeasureError(f"{name}: the two runs have different sweeps")
    return frequency, tian_loop_gain(vx, vy, iv)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ugbw", action="store_true", help="also read ugbw.dat")
    parser.add_argument("--check-cm", action="store_true",
                        help="withhold margins when the AC operating point left the settled CM")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = Path(args.folder)

    try:
        if args.check_cm:
            figures = read_figures((folder / "run.log").read_text())
            if "out_cm_v" not in figures or "settled_cm_v" not in figures:
                raise MeasureError("run.log lacks out_cm_v or settled_cm_v")
            shift = abs(figures["out_cm_v"][-1] - figures["settled_cm_v"][-1])
            print(f"cm_shift_mv = {shift * 1e3:.2f}")
            if shift > CM_TOLERANCE_V:
                raise MeasureError(f"output CM moved {shift * 1e3:.0f} mV from its settled value")

        if args.ugbw:
            frequency, (vo, va) = read_wrdata(folder / "ugbw.dat", 2)
            print(f"ugbw_mhz = {unity_gain_frequency(frequency, vo / va) / 1e6:.3f}")

        for name, figure in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
            frequency, gain = loop_gain(folder, name)
            print(f"{figure} = {phase_margin(frequency, gain):.2f}")
    except (MeasureError, OSError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
