#!/usr/bin/env python3
"""Peak SNDR of the model with one block parameter changed, at the corners of a model bench run."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid import kit, measure, model  # noqa: E402

MIM_UNIT_SIDE = 6.92
LEVELS = (-9, -6, -5, -4, -3, -2)

# Each attempt scales or sets block parameters as a design change would.
ATTEMPTS = {
    "as measured": {},
    "Cd2 +10 % (a2 b1/b2 x0.91)": {"gain2_dac": ("scale", 1.10)},
    "Cd2 -10 % (a2 b1/b2 x1.11)": {"gain2_dac": ("scale", 0.90)},
    "no comparator hysteresis": {"comparator_hysteresis": ("set", 0.0)},
    "OTA2 gain x10 (leak / 10)": {"leak2": ("scale", 0.1)},
}


def peak(job):
    path, temperature, changes = job
    values = model.read_parameters(path)
    for name, (how, amount) in changes.items():
        values[name] = values[name] * amount if how == "scale" else amount
    p = model.corner_parameters(values, temperature, kit.mim_mismatch(MIM_UNIT_SIDE, MIM_UNIT_SIDE))
    sndr, _ = model.tone_sndr(p, LEVELS)
    sndr = sndr.reshape(len(LEVELS), len(model.SEEDS), -1)[:, :, model.SPEC]
    curve = sndr.mean(axis=1)
    best = int(np.argmax(curve))
    return float(curve[best]), float(np.std(sndr[best], ddof=1)), LEVELS[best]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=TEMPERATURE:parameters.txt of a model bench run")
    parser.add_argument("-j", type=int, default=3)
    arguments = parser.parse_args()
    corners = []
    for run in arguments.runs:
        name, rest = run.split("=", 1)
        temperature, path = rest.split(":", 1)
        corners.append((name, float(temperature), path))

    jobs = [(path, temperature, changes) for changes in ATTEMPTS.values() for _, temperature, path in corners]
    with ProcessPoolExecutor(arguments.j) as pool:
        results = iter(pool.map(peak, jobs))
    print(f"Peak SNDR over {LEVELS} dBFS, mean of {len(model.SEEDS)} seeds +- std at the peak (dB, dBFS)")
    print(f"{'attempt':30s}" + "".join(f"{name:>24s}" for name, _, _ in corners))
    for label in ATTEMPTS:
        row = [next(results) for _ in corners]
        print(f"{label:30s}" + "".join(f"{value:>15.2f} +- {std:.2f} @{level:>3d}" for value, std, level in row))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"peak_sndr_attempts: {error}")
