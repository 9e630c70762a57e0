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

RATIO = 64
SOURCES = [ROOT / "rtl" / "sinc3.sv", ROOT / "benches" / "decimator_tb.sv"]
TIMEOUT_S = 300

# Stream lengths in bits, in the bench's order. A stream cut short by the
# next one's reset gives only its whole decimation periods.
STREAMS = {
    "constant_one": 2048,
    "constant_zero": 2048,
    "alternating": 2048,
    "square": 4096,
    "random": 16384,
    "random_cut_37": 357,
    "random_cut_63": 511,
    "sine": 16384,
    "dc": 8192,
}

# Model-made streams: a -6 dBFS tone with 21 periods in the record, and a DC input
SINE_AMPLITUDE = 0.5
SINE_PERIODS = 21
DC_LEVEL = -0.7

STREAM_LINE = re.compile(r"stream (\w+) bits (\d+) outputs (\d+) failures (\d+) unknown (\d+)")
DONE_LINE = re.compile(r"done failures (\d+) unknown_outputs (\d+)")
MISMATCH_LINE = re.compile(r"mismatch: \S.*")


class BenchError(Exception):
    pass


def read_log(text):
    """Failures and unknown outputs from the bench's output.

    Every line must be a mismatch report, a stream summary or the final
    total. Every stream must appear once, in order and at full length, and the
    total must add up.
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
    names = [stream[0] for stream in streams]
    if names != list(STREAMS):
        raise BenchError(f"the bench ran streams {names}, expected {list(STREAMS)}")
    for name, bits, outputs, _, _ in streams:
        if bits != STREAMS[name] or outputs != bits // RATIO:
            raise BenchError(f"stream {name} ran {bits} bits and {outputs} outputs, "
                             f"expected {STREAMS[name]} and {STREAMS[name] // RATIO}")

    failures, unknown = done
    if failures != sum(stream[3] for stream in streams) or unknown != sum(stream[4] for stream in streams):
        raise BenchError("the final total is not the sum of the streams")
    if (failures + unknown > 0) != (mismatches > 0):
        raise BenchError(f"{mismatches} mismatch reports with {failures} failures "
                         f"and {unknown} unknown outputs")
    return failures, unknown


def write_bits(path, y):
    path.write_text("".join("1\n" if value > 0 else "0\n" for value in y))


def write_stimulus(folder):
    n = np.arange(STREAMS["sine"])
    tone = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_PERIODS * n / len(n))
    write_bits(folder / "sine.mem", prototype(tone)[2])
    write_bits(folder / "dc.mem", prototype(np.full(STREAMS["dc"], DC_LEVEL))[2])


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
