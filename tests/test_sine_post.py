import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FS = 20.48e6
PERIOD = 1 / FS
FIRST_RISE = PERIOD / 2 + 0.1e-9
VDD, VCM = 1.62, 0.9
RELEASE_EDGE = 6
TONE = 3 * FS / 1024


def modulator(level, length):
    """Bits of an ideal second-order modulator (Boser-Wooley) for a sine of
    `level` FS peak, made at rising edges RELEASE_EDGE, RELEASE_EDGE + 1, ..."""
    edges = FIRST_RISE + PERIOD * np.arange(RELEASE_EDGE, RELEASE_EDGE + length)
    x1 = x2 = 0.0
    bits = []
    for u in level * np.sin(2 * np.pi * TONE * edges):
        v = 1.0 if x2 >= 0 else -1.0
        bits.append(int(v > 0))
        x1 += 0.5 * (u - v)
        x2 += 0.5 * (x1 - v)
    return bits


def write_run(path, bits, stage1=(0.3, 0.2), stage2=(0.25, 0.35), rsti=True, step=5e-9):
    """Waveforms as the sine bench writes them. Each output is vcm plus its
    own peak times the tone, and rails at 1.5 V during reset, which the
    swing must not count."""
    released = FIRST_RISE + PERIOD * (RELEASE_EDGE - 0.5) + 1e-9
    time = np.arange(0, FIRST_RISE + PERIOD * (RELEASE_EDGE + len(bits) + 2), step)
    bs = np.zeros_like(time)
    for k, bit in enumerate(bits):
        bs[time >= FIRST_RISE + PERIOD * (RELEASE_EDGE + k + 0.5) + 1e-9] = bit * VDD
    in_reset = time < released
    tone = np.sin(2 * np.pi * TONE * time)
    outputs = []
    for positive, negative in (stage1, stage2):
        outputs.append(np.where(in_reset, 1.5, VCM + positive * tone))
        outputs.append(np.where(in_reset, 1.5, VCM - negative * tone))
    reset = np.where(in_reset, VDD, 0.0) if rsti else np.zeros_like(time)
    columns = [*outputs, bs, reset]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]), fmt="%.9e")


def run_post(folder, **environment):
    given = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_VCM": str(VCM)} | environment
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sine_post.py"), "--folder", str(folder)],
                          capture_output=True, text=True, timeout=120,
                          env={key: value for key, value in {**os.environ, **given}.items() if value is not None})


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


@pytest.mark.parametrize("stage1, stage2", [((0.3, 0.2), (0.25, 0.35)), ((0.2, 0.3), (0.35, 0.25))])
def test_sine_post_swing_per_side(tmp_path, stage1, stage2):
    write_run(tmp_path / "sine.dat", modulator(0.5, 1024), stage1, stage2)
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["v1_half_peak_v"] == pytest.approx(0.25, abs=2e-3)
    assert result["o1p_from_vcm_v"] == pytest.approx(stage1[0], abs=2e-3)
    assert result["o1n_from_vcm_v"] == pytest.approx(stage1[1], abs=2e-3)
    assert result["ota1_swing_v"] == pytest.approx(0.3, abs=2e-3)
    assert result["v2_half_peak_v"] == pytest.approx(0.3, abs=2e-3)
    assert result["o2p_from_vcm_v"] == pytest.approx(stage2[0], abs=2e-3)
    assert result["ota2_swing_v"] == pytest.approx(0.35, abs=2e-3)


def test_sine_post_tone_of_an_ideal_modulator(tmp_path):
    write_run(tmp_path / "sine.dat", modulator(0.5, 1024))
    result = figures(run_post(tmp_path).stdout)
    assert result["sndr_decisions"] == 1024
    assert result["tone_gain"] == pytest.approx(1.0, abs=0.02)
    assert 60 < result["sndr_db"] < 80


@pytest.mark.parametrize("level, gain", [(0.25, 0.5), (-0.5, -1.0)])
def test_sine_post_tone_gain_sees_level_and_sign(tmp_path, level, gain):
    write_run(tmp_path / "sine.dat", modulator(level, 1024))
    result = figures(run_post(tmp_path).stdout)
    assert result["tone_gain"] == pytest.approx(gain, abs=0.02)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no_reset", "no_vcm"])
def test_sine_post_fails_on_bad_input(tmp_path, damage):
    path = tmp_path / "sine.dat"
    environment = {}
    if damage == "garbled":
        path.write_text("0 1 2\nfoo\n")
    elif damage == "short":
        write_run(path, modulator(0.5, 1000))
    elif damage == "no_reset":
        write_run(path, modulator(0.5, 1024), rsti=False)
    elif damage == "no_vcm":
        write_run(path, modulator(0.5, 1024))
        environment["SIGNOFF_VCM"] = None
    run = run_post(tmp_path, **environment)
    assert run.returncode != 0
    assert "sndr_db" not in run.stdout and "swing" not in run.stdout


def test_sine_deck_tone_matches_the_post_script():
    deck = (ROOT / "benches" / "sine.sp").read_text()
    assert re.search(r"(?m)^\.param ftone=\{3/\(1024\*tclk\)\}$", deck)
    assert re.search(r"(?m)^\.param tclk=48\.828125n ", deck)
