import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scripts import figures

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 20.48e6
FIRST_RISE = PERIOD / 2 + 0.1e-9
VDD = 1.8


def bitstream(ones, length):
    """A first-order pattern with `ones` of every 10 decisions high."""
    accumulator, bits = 0.0, []
    for _ in range(length):
        accumulator += ones / 10
        bits.append(int(accumulator >= 1))
        accumulator -= bits[-1]
    return bits


def write_run(path, bits, release_edge=6, ivdd=-1e-3, ivrefp=-20e-6, ivrefn=20e-6, ivcm=1e-6,
              rsti=True):
    """Waveforms as the dc bench writes them: bs changes 1 ns after each
    falling edge, holding the decision of the rising edge before."""
    released = FIRST_RISE + PERIOD * (release_edge - 0.5) + 1e-9
    step = 0.5e-9
    time = np.arange(0, FIRST_RISE + PERIOD * (release_edge + len(bits) + 2), step)
    bs = np.zeros_like(time)
    for k, bit in enumerate(bits):
        start = FIRST_RISE + PERIOD * (release_edge + k + 0.5) + 1e-9
        bs[time >= start] = bit * VDD
    reset = np.where(time < released, VDD, 0.0) if rsti else np.zeros_like(time)
    columns = [bs, reset, np.full_like(time, ivdd), np.full_like(time, ivrefp),
               np.full_like(time, ivrefn), np.full_like(time, ivcm),
               np.full_like(time, 1.299), np.full_like(time, 0.5005)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table, fmt="%.9e")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dc_post.py"), "--folder", str(folder)],
                          capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_VDD": str(VDD), "SIGNOFF_VREFP": "1.3",
                               "SIGNOFF_VREFN": "0.5"})


def test_dc_post_known_streams(tmp_path):
    write_run(tmp_path / "dc_pos.dat", bitstream(7, 150))
    write_run(tmp_path / "dc_neg.dat", bitstream(3, 150))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["mean_pos"][0] == pytest.approx(0.4, abs=0.01)
    assert result["mean_neg"][0] == pytest.approx(-0.4, abs=0.01)
    assert len(result["error_fs"]) == 2
    # 1 mA + 20 uA + 20 uA + 1 uA delivered, charged at 1.8 V
    assert result["power_mw"][0] == pytest.approx(1.041e-3 * VDD * 1e3, rel=1e-3)
    assert result["vrefp_droop_mv"][0] == pytest.approx(-1.0, abs=1e-3)
    assert result["vrefn_droop_mv"][0] == pytest.approx(0.5, abs=1e-3)


def test_dc_post_sees_a_swapped_sign(tmp_path):
    write_run(tmp_path / "dc_pos.dat", bitstream(3, 150))
    write_run(tmp_path / "dc_neg.dat", bitstream(7, 150))
    result = figures(run_post(tmp_path).stdout)
    assert min(result["error_fs"]) == pytest.approx(0.8, abs=0.02)


def test_dc_post_skips_the_settling_decisions(tmp_path):
    bits = [1] * 16 + bitstream(5, 134)
    write_run(tmp_path / "dc_pos.dat", bits)
    write_run(tmp_path / "dc_neg.dat", bits)
    result = figures(run_post(tmp_path).stdout)
    assert result["mean_pos"][0] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "no_reset"])
def test_dc_post_fails_on_bad_input(tmp_path, damage):
    write_run(tmp_path / "dc_pos.dat", bitstream(7, 150))
    if damage == "missing":
        pass
    elif damage == "garbled":
        (tmp_path / "dc_neg.dat").write_text("0 1 2\nfoo\n")
    elif damage == "short":
        write_run(tmp_path / "dc_neg.dat", bitstream(3, 100))
    else:
        write_run(tmp_path / "dc_neg.dat", bitstream(3, 150), rsti=False)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "error_fs" not in run.stdout
