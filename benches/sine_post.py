#!/usr/bin/env python3
"""Peak OTA output swing and a rough SNDR from the sine bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid.measure import MeasureError, band_power, fit_tone, read_wrdata, sample_bits  # noqa: E402

FS = 20.48e6
PERIOD = 1 / FS
FIRST_RISE = PERIOD / 2 + 0.1e-9
BAND = 160e3
DECISIONS = 1024
TONE_CYCLES = 3
TONE_PEAK_FS = 0.5
VECTORS = ("o1p", "o1n", "o2p", "o2n", "bs", "rsti")


def release_time(time, rsti, vdd):
    if rsti[0] < vdd / 2:
        raise MeasureError("reset was not asserted at the start")
    high = np.nonzero(rsti > vdd / 2)[0]
    if high[-1] + 1 >= time.size:
        raise MeasureError("reset was never released")
    return time[high[-1] + 1]


def decisions(time, bs, released, vdd):
    """Decisions after reset, with the time of the rising edge that made
    each. d holds decision n from the falling edge after rising edge n to
    the next falling edge, so it is read 1 ns before rising edge n + 1."""
    first = int(np.ceil((released - FIRST_RISE) / PERIOD))
    edges = FIRST_RISE + PERIOD * np.arange(first, first + DECISIONS)
    return edges, sample_bits(time, bs, edges + PERIOD - 1e-9, vdd / 2)


def swing(time, positive, negative, released, vcm):
    """Largest excursion of each side from the outputs' own common mode
    (half of |v|), and of each output from vcm, after reset."""
    after = time >= released
    positive, negative = positive[after], negative[after]
    half = float(np.max(np.abs(positive - negative)) / 2)
    return half, float(np.max(np.abs(positive - vcm))), float(np.max(np.abs(negative - vcm)))


def tone_figures(edges, bits):
    """Rough SNDR of the bitstream, and the tone's in-phase gain against the
    input (+1 for a bitstream that follows it)."""
    levels = 2 * bits.astype(float) - 1
    frequency = TONE_CYCLES * FS / DECISIONS
    offset, sine, cosine = fit_tone(edges, levels, frequency)
    phase = 2 * np.pi * frequency * edges
    noise = band_power(levels - offset - sine * np.sin(phase) - cosine * np.cos(phase), FS, BAND)
    if noise <= 0:
        raise MeasureError("no noise in band")
    return 10 * np.log10((sine ** 2 + cosine ** 2) / 2 / noise), sine / TONE_PEAK_FS


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcm = float(os.environ["SIGNOFF_VCM"])
        time, columns = read_wrdata(Path(args.folder) / "sine.dat", len(VECTORS), complex_values=False)
        values = dict(zip(VECTORS, columns))
        released = release_time(time, values["rsti"], vdd)
        edges, bits = decisions(time, values["bs"], released, vdd)
        stage1 = swing(time, values["o1p"], values["o1n"], released, vcm)
        stage2 = swing(time, values["o2p"], values["o2n"], released, vcm)
        sndr, gain = tone_figures(edges, bits)
    except (MeasureError, KeyError, ValueError, IndexError) as error:
        print(f"sine_post: {error!r}", file=sys.stderr)
        return 1

    for stage, (half, positive, negative) in ((1, stage1), (2, stage2)):
        print(f"v{stage}_half_peak_v = {half:.4f}")
        print(f"o{stage}p_from_vcm_v = {positive:.4f}")
        print(f"o{stage}n_from_vcm_v = {negative:.4f}")
        print(f"ota{stage}_swing_v = {max(half, positive, negative):.4f}")
    print(f"sndr_decisions = {bits.size}")
    print(f"sndr_db = {sndr:.1f}")
    print(f"tone_gain = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
