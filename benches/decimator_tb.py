#!/usr/bin/env python3
"""Runs the sinc3 decimator bench in Icarus and prints its two figures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skycid.model import prototype  # noqa: E402

SOURCES = [ROOT / "rtl" / "sinc3.sv", ROOT / "benches" / "decimator_tb.sv"]
TIMEOUT_S = 300

# osr codes in the bench's order, and the ratio of each
MODES = [1, 0, 3, 2]
WITHHELD = 3
SINE_BITS = 16384
DC_BITS = 8192


def ratio(osr):
    return 32 << osr


# Stream lengths in bits for a ratio R, in the bench's order. A stream cut
# short by the next one's reset gives only its whole words, less the three
# withheld after reset.
STREAMS = {
    "constant_one": lambda r: 32 * r,
    "constant_zero": lambda r: 32 * r,
    "alternating": lambda r: 32 * r,
    "square": lambda r: 64 * r,
    "random": lambda r: 256 * r,
    "random_cut_mid": lambda r: 5 * r + r // 2 + 5,
    "random_cut_end": lambda r: 8 * r - 1,
    "sine": lambda r: SINE_BITS,
    "dc": lambda r: DC_BITS,
    "osr_held": lambda r: 12 * r + r // 4,
}

# Model-made streams: a -6 dBFS tone with 21 periods in the record, and a DC input
SINE_AMPLITUDE = 0.5
SINE_PERIODS = 21
DC_LEVEL = -0.7

STREAM_LINE = re.compile(r"stream (\w+) osr (\d) bits (\d+) outputs (\d+) failures (\d+) unknown (\d+)")
DONE_LINE = re.compile(r"done failures (\d+) unknown_outputs (\d+)")
MISMATCH_LINE = re.compile(r"mismatch: \S.*")


class BenchError(Exception):
    pass


def expected_streams():
    """(name, osr, bits, outputs) of every stream, in the bench's order."""
    rows = []
    for osr in MODES:
        for name, length in STREAMS.items():
            bits = length(ratio(osr))
            rows.append((name, osr, bits, max(bits // ratio(osr) - WITHHELD, 0)))
    return rows


def read_log(text):
    """Failures and unknown outputs from the bench's output.

    Every line must be a mismatch report, a stream summary or the final
    total. Every stream must appear once in each mode, in order and at full
    length with its full words, and the total must add up.
    """
    streams = []
    done = None
    mismatches = 0
    for number, line in enumerate(text.splitlines(), 1):
        if done is not None:
            raise BenchError(f"line {number} follows the final total: {line!r}")
        if match := STREAM_LINE.fullmatch(line):
            streams.append((match[1], *map(int, match.groups()[1:])))
        elif match := DONE_LINE.fullmatch(line):
            done = tuple(map(int, match.groups()))
        elif MISMATCH_LINE.fullmatch(line):
            mismatches += 1
        else:
            raise BenchError(f"line {number} is not the bench's: {line!r}")

    if done is None:
        raise BenchError("the bench did not finish (no final total)")
    ran = [stream[:4] for stream in streams]
    expected = expected_streams()
    if len(ran) != len(expected):
        raise BenchError(f"the bench ran {len(ran)} streams, expected {len(expected)}")
    for got, wanted in zip(ran, expected):
        if got != wanted:
            raise BenchError("stream {} osr {} ran {} bits and {} outputs, ".format(*got)
                             + "expected {} osr {} with {} bits and {} outputs".format(*wanted))

    failures, unknown = done
    if failures != sum(stream[4] for stream in streams) or unknown != sum(stream[5] for stream in streams):
        raise BenchError("the final total is not the sum of the streams")
    if (failures + unknown > 0) != (mismatches > 0):
        raise BenchError(f"{mismatches} mismatch reports with {failures} failures "
                         f"and {unknown} unknown outputs")
    return failures, unknown


def write_bits(path, y):
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in y))


def write_stimulus(folder):
    n = np.arange(SINE_BITS)
    tone = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_PERIODS * n / len(n))
    write_bits(folder / "sine.mem", prototype(tone)[2])
    write_bits(folder / "dc.mem", prototype(np.full(DC_BITS, DC_LEVEL))[2])


def run(folder):
    simulation = folder / "decimator_tb.vvp"
    # The RTL leaves its time unit to the bench, so that warning is off. Any
    # other warning, such as a port width mismatch, fails the run.
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(simulation),
                               *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise BenchError(f"iverilog failed or warned (exit {compiled.returncode}):\n"
                         f"{compiled.stdout}{compiled.stderr}")

    write_stimulus(folder)

    ran = subprocess.run(["vvp", "-n", str(simulation), f"+sine={folder / 'sine.mem'}",
                          f"+dc={folder / 'dc.mem'}"],
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "decimator_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr:
        raise BenchError(f"vvp failed (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            output = run(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory() as folder:
                output = run(Path(folder))
        failures, unknown = read_log(output)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"decimator_tb: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("mismatch:"):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
