#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the loop model's figures."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid import blocks, kit, model  # noqa: E402
from skycid.measure import MeasureError  # noqa: E402

# Cs2, Cd2 and Ci2 are built of 6.92 um square units
MIM_UNIT_SIDE = 6.92
# Cd2 is one unit a side, Cs2 two
CD2_OVER_CS2 = 0.5


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def stage2_ratio(measured, environment):
    """gain2_dac / gain2_in against its value from the capacitor ratio and
    the references: Cd2 (vrefp - vrefn) / Cs2."""
    span = float(environment["SIGNOFF_VREFP"]) - float(environment["SIGNOFF_VREFN"])
    return measured["gain2_dac"] / measured["gain2_in"] / (CD2_OVER_CS2 * span)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    def report(run):
        print(f"model: {run.name} took {run.cpu:.1f} s of CPU, {run.wall:.1f} s", file=sys.stderr)

    measured = blocks.measure(folder, report)
    lines = [f"{name} = {measured[name]:.6g}" for name in model.MEASURED]
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    values = model.read_parameters(folder / "parameters.txt")
    p = model.corner_parameters(values, temperature, kit.mim_mismatch(MIM_UNIT_SIDE, MIM_UNIT_SIDE))
    print("\n".join(lines))
    for name in blocks.NOISE_BANDS:
        print(f"{name}_uv = {1e6 * measured[name]:.4g}")
    print(f"noise_fit_error = {measured['noise_fit_error']:.3g}")
    print(f"leak2_fit = {measured['leak2_fit']:.6g}")
    print(f"decay_offset2 = {measured['decay_offset2']:.6g}")
    print(f"stage2_ratio = {stage2_ratio(measured, os.environ):.5f}")
    print(f"theta = {p.theta:.4f}")
    print(f"width = {p.width:.4f}")
    runs = cpu_seconds()

    figures, _ = model.figures(p)
    print(f"seeds = {len(model.SEEDS)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "largest_stable_dbfs" not in figures:
        print("model: no input level from -40 to 0 dBFS was stable", file=sys.stderr)
    if "recovery_clocks" not in figures:
        print("model: the loop did not recover from a 1.5 FS overload", file=sys.stderr)
    print(f"block_runs_cpu_s = {runs:.0f}")
    print(f"model_cpu_s = {cpu_seconds() - runs:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, blocks.RunError, OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error!r}", file=sys.stderr)
        sys.exit(1)
