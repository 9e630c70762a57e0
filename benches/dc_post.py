#!/usr/bin/env python3
"""Bitstream means, errors, power and reference droop from the dc bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid.measure import MeasureError, read_wrdata, sample_bits, triangular_mean  # noqa: E402

PERIOD = 1 / 20.48e6
FIRST_RISE = PERIOD / 2 + 0.1e-9
LEVEL = 0.4
SETTLE, WINDOW = 16, 128
VECTORS = ("bs", "rsti", "ivdd", "ivrefp", "ivrefn", "ivcm", "vrefp", "vrefn")


def decisions(time, values, vdd):
    """Decisions after reset: d holds decision n from the falling edge after
    rising edge n to the next falling edge, so it is read 1 ns before rising
    edge n + 1."""
    released = time[np.nonzero(values["rsti"] > vdd / 2)[0][-1] + 1]
    first = int(np.ceil((released - FIRST_RISE) / PERIOD))
    rises = FIRST_RISE + PERIOD * np.arange(first + 1, first + 1 + SETTLE + WINDOW)
    bits = sample_bits(time, values["bs"], rises - 1e-9, vdd / 2)
    return bits, (rises[SETTLE] - PERIOD, rises[-1])


def average(time, trace, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("averaging window holds too few points")
    return float(np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def run(folder, name, vdd, vrefp, vrefn):
    time, columns = read_wrdata(folder / f"dc_{name}.dat", len(VECTORS), complex_values=False)
    values = dict(zip(VECTORS, columns))
    if values["rsti"][0] < vdd / 2:
        raise MeasureError(f"dc_{name}: reset was not asserted at the start")
    bits, (start, stop) = decisions(time, values, vdd)
    # ngspice gives a source's current flowing into its + terminal
    delivered = sum(abs(average(time, -values[k], start, stop)) for k in ("ivdd", "ivrefp", "ivrefn", "ivcm"))
    droop = (average(time, values["vrefp"], start, stop) - vrefp,
             average(time, values["vrefn"], start, stop) - vrefn)
    return triangular_mean(bits, SETTLE, WINDOW), delivered * vdd, droop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrefp = float(os.environ.get("SIGNOFF_VREFP", 1.3))
        vrefn = float(os.environ.get("SIGNOFF_VREFN", 0.5))
        folder = Path(args.folder)
        mean_pos, power_pos, droop_pos = run(folder, "pos", vdd, vrefp, vrefn)
        mean_neg, power_neg, droop_neg = run(folder, "neg", vdd, vrefp, vrefn)
    except (MeasureError, KeyError, IndexError, OSError) as error:
        print(f"dc_post: {error!r}", file=sys.stderr)
        return 1
    print(f"mean_pos = {mean_pos:.5f}")
    print(f"mean_neg = {mean_neg:.5f}")
    print(f"error_fs = {abs(mean_pos - LEVEL):.5f}")
    print(f"error_fs = {abs(mean_neg + LEVEL):.5f}")
    print(f"power_mw = {(power_pos + power_neg) / 2 * 1e3:.4f}")
    print(f"vrefp_droop_mv = {max(droop_pos[0], droop_neg[0], key=abs) * 1e3:.3f}")
    print(f"vrefn_droop_mv = {max(droop_pos[1], droop_neg[1], key=abs) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
