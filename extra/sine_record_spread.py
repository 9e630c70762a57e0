#!/usr/bin/env python3
"""Spread of the sine bench's rough SNDR over model records of the same length."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sine_post  # noqa: E402
from skycid import kit, model  # noqa: E402
from skycid.transform import FULL_SCALE, PERIOD  # noqa: E402

MIM_UNIT_SIDE = 6.92
# clocks dropped after reset, as the bench starts its record after the release
SETTLE = 40


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameters.txt of a model bench run")
    parser.add_argument("temperature", type=float)
    parser.add_argument("--seeds", type=int, default=32)
    args = parser.parse_args()

    values = model.read_parameters(args.parameters)
    p = model.corner_parameters(values, args.temperature, kit.mim_mismatch(MIM_UNIT_SIDE, MIM_UNIT_SIDE))
    frequency = sine_post.TONE_CYCLES * sine_post.FS / sine_post.DECISIONS
    run = model.simulate(p, SETTLE + sine_post.DECISIONS, amplitude=sine_post.TONE_PEAK_FS * FULL_SCALE,
                         frequency=frequency, seeds=range(1, args.seeds + 1))
    edges = PERIOD * np.arange(sine_post.DECISIONS)
    sndr = np.array([sine_post.tone_figures(edges, (y[SETTLE:] > 0).astype(int))[0] for y in run.y])
    print(f"records = {sndr.size}")
    print(f"rough_sndr_mean_db = {sndr.mean():.1f}")
    print(f"rough_sndr_std_db = {sndr.std(ddof=1):.1f}")
    print(f"rough_sndr_min_db = {sndr.min():.1f}")
    print(f"rough_sndr_max_db = {sndr.max():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
