#!/usr/bin/env python3
"""Wake-up time from the wake bench: pd falling until the bias currents and
the CMFB control nodes stay within their bands of the final values."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid.measure import MeasureError, read_wrdata  # noqa: E402

VECTORS = ("pd", "ib1", "ib2", "cm1", "cm2")
FINAL_WINDOW = 1e-6
STILL_WINDOW = 3e-6
CURRENT_BAND = 0.02
VOLTAGE_BAND = 10e-3
LEAST_CURRENT = 1e-6


def release_time(time, pd, vdd):
    """First fall of pd through vdd/2, by linear interpolation."""
    if pd[0] < vdd / 2:
        raise MeasureError("pd was not high at the start")
    below = np.nonzero(pd < vdd / 2)[0]
    if below.size == 0:
        raise MeasureError("pd never fell")
    k = below[0]
    return float(time[k - 1] + (vdd / 2 - pd[k - 1]) * (time[k] - time[k - 1]) / (pd[k] - pd[k - 1]))


def final_value(time, trace, window=FINAL_WINDOW):
    """Mean over the last `window` seconds of the run."""
    inside = time >= time[-1] - window
    if time[-1] - time[0] < 2 * window or inside.sum() < 3:
        raise MeasureError("run too short for its final window")
    return float(np.trapezoid(trace[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settling_time(time, trace, start, final, band):
    """Time from `start` until `trace` last leaves final +- band."""
    outside = np.nonzero((np.abs(trace - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == time.size - 1:
        raise MeasureError("trace ends outside its band")
    edge = final + np.sign(trace[k] - final) * band
    crossing = time[k] + (edge - trace[k]) * (time[k + 1] - time[k]) / (trace[k + 1] - trace[k])
    return float(max(crossing - start, 0.0))


def wake(time, values, vdd):
    """Settling time of each traced node after pd falls, in seconds, and its final value."""
    start = release_time(time, values["pd"], vdd)
    still = time >= time[-1] - STILL_WINDOW
    if time[-1] - STILL_WINDOW <= start:
        raise MeasureError("run ends too soon after the release")
    results = {}
    for name in VECTORS[1:]:
        trace = values[name]
        final = final_value(time, trace)
        if name.startswith("ib"):
            if final < LEAST_CURRENT:
                raise MeasureError(f"{name} ends at {final:.3g} A, the bias did not start")
            band = CURRENT_BAND * final
        else:
            band = VOLTAGE_BAND
        # A node still moving at the end has no final value to settle to.
        if np.max(np.abs(trace[still] - final)) > band / 5:
            raise MeasureError(f"{name} still moves in the last {STILL_WINDOW * 1e6:g} us")
        results[name] = (settling_time(time, trace, start, final, band), final)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        time, columns = read_wrdata(Path(args.folder) / "wake.dat", len(VECTORS), complex_values=False)
        results = wake(time, dict(zip(VECTORS, columns)), vdd)
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"wake_post: {error!r}", file=sys.stderr)
        return 1
    for name, (settle, final) in results.items():
        print(f"{name}_us = {settle * 1e6:.4f}")
        if name.startswith("ib"):
            print(f"{name}_final_ua = {final * 1e6:.4f}")
        else:
            print(f"{name}_final_v = {final:.4f}")
    print(f"time_us = {max(settle for settle, _ in results.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
