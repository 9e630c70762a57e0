import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scripts import figures

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import wake_post  # noqa: E402

VDD = 1.8
RELEASE = 100e-9
STEP = 5e-9
STOP = 10.1e-6


def settle(start, tau, distance, band):
    """When start + tau ln(distance / band) puts an exponential inside its band."""
    return start + tau * math.log(distance / band)


def traces(tau_ib1=0.2e-6, tau_ib2=0.1e-6, tau_cm1=0.3e-6, tau_cm2=0.05e-6, ib_final=10e-6,
           ib_sign=1.0, fall=True, ramp=0.0):
    """Waveforms as the wake bench writes them: pd falls at RELEASE, then
    each node runs exponentially from its power-down value to its final one."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    pd = np.interp(time, [0, RELEASE - STEP, RELEASE + STEP, STOP], [VDD, VDD, 0, 0] if fall else [VDD] * 4)
    after = np.clip(time - RELEASE, 0, None)

    def towards(start, final, tau):
        return final + (start - final) * np.exp(-after / tau)

    ib1 = ib_sign * towards(0.0, ib_final, tau_ib1)
    ib2 = ib_sign * towards(0.0, ib_final, tau_ib2)
    cm1 = towards(VDD, 1.06, tau_cm1) + ramp * time
    cm2 = towards(0.0, 0.6, tau_cm2)
    return time, [pd, ib1, ib2, cm1, cm2]


def write(path, time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table, fmt="%.12e")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wake_post.py"), "--folder", str(folder)],
                          capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_VDD": str(VDD)})


def test_known_settling_times(tmp_path):
    write(tmp_path / "wake.dat", *traces())
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["ib1_us"][0] == pytest.approx(settle(0, 0.2, 1, 0.02), rel=0.01)
    assert result["ib2_us"][0] == pytest.approx(settle(0, 0.1, 1, 0.02), rel=0.01)
    assert result["cm1_us"][0] == pytest.approx(settle(0, 0.3, VDD - 1.06, 0.01), rel=0.01)
    assert result["cm2_us"][0] == pytest.approx(settle(0, 0.05, 0.6, 0.01), rel=0.01)
    assert result["time_us"] == [pytest.approx(result["cm1_us"][0])]
    assert result["ib1_final_ua"][0] == pytest.approx(10.0, rel=1e-3)
    assert result["cm1_final_v"][0] == pytest.approx(1.06, abs=1e-4)


def test_worst_node_in_either_order(tmp_path):
    write(tmp_path / "wake.dat", *traces(tau_ib1=0.6e-6, tau_cm1=0.1e-6))
    slow_bias = figures(run_post(tmp_path).stdout)
    assert slow_bias["time_us"][0] == pytest.approx(settle(0, 0.6, 1, 0.02), rel=0.01)
    write(tmp_path / "wake.dat", *traces(tau_ib1=0.1e-6, tau_cm2=0.6e-6))
    slow_cmfb = figures(run_post(tmp_path).stdout)
    assert slow_cmfb["time_us"][0] == pytest.approx(settle(0, 0.6, 0.6, 0.01), rel=0.01)


def test_band_edge_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    trace = np.array([0.0, 0.5, 0.99, 1.0])
    # the 2 % band around 1.0 starts at 0.98, reached at 1 + 0.48 / 0.49
    assert wake_post.settling_time(time, trace, 0.0, 1.0, 0.02) == pytest.approx(1 + 0.48 / 0.49)
    assert wake_post.settling_time(time, 2 - trace, 0.0, 1.0, 0.02) == pytest.approx(1 + 0.48 / 0.49)


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "columns"])
def test_bad_files_fail(tmp_path, damage):
    time, columns = traces()
    if damage != "missing":
        write(tmp_path / "wake.dat", time, columns)
    path = tmp_path / "wake.dat"
    if damage == "garbled":
        path.write_text(path.read_text().replace("e-", "x-", 5))
    elif damage == "nan":
        columns[3][500] = np.nan
        write(path, time, columns)
    elif damage == "columns":
        write(path, time, columns[:4])
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "time_us" not in run.stdout


@pytest.mark.parametrize("case", [dict(fall=False), dict(ib_final=0.1e-6), dict(ib_sign=-1.0),
                                  dict(ramp=1e3), dict(tau_cm1=3e-6)])
def test_unusable_runs_fail(tmp_path, case):
    write(tmp_path / "wake.dat", *traces(**case))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "time_us" not in run.stdout
