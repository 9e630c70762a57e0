"""Known answer for the loop-bench measurements (design review R2).

The macro deck in tests/cases/loop_macro.sp is run through ngspice and
benches/loop_post.py, and its figures are compared with the same circuit
solved here by nodal analysis.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from skycid.measure import phase_margin, unity_gain_frequency

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "loop_macro.sp"
VALUES = dict(gm1=2e-3, r1=200e3, c1=50e-15, gm2=4e-3, r2=50e3, c2=1e-12,
              cc=3e-12, rf=20e3, rin=60e3)


def macro_response(frequency, gm1, r1, c1, gm2, r2, c2, cc, rf, rin):
    """v(out) and v(x) for v(y) = 1, with the return node x loaded by rin."""
    out, ret = [], []
    for f in frequency:
        s = 2j * np.pi * f
        # unknowns: n1, out, x
        matrix = np.array([
            [1 / r1 + s * c1 + s * cc, -s * cc, 0],
            [gm2 - s * cc, 1 / r2 + s * c2 + s * cc + 1 / rf, -1 / rf],
            [0, -1 / rf, 1 / rf + 1 / rin],
        ])
        n1, o, x = np.linalg.solve(matrix, np.array([gm1, 0, 0]))
        out.append(o)
        ret.append(x)
    return np.array(out), np.array(ret)


def analytic_figures():
    frequency = np.logspace(3, 10, 20001)
    out, ret = macro_response(frequency, **VALUES)
    return unity_gain_frequency(frequency, out), phase_margin(frequency, -ret)


def test_analytic_macro_is_a_sensible_case():
    ugbw, margin = analytic_figures()
    assert 50e6 < ugbw < 2e9
    assert 40 < margin < 80


def test_macro_values_match_the_deck():
    text = DECK.read_text()
    line = next(l for l in text.splitlines() if l.startswith(".param"))
    units = {"m": 1e-3, "k": 1e3, "f": 1e-15, "p": 1e-12}
    for item in line.split()[1:]:
        name, value = item.split("=")
        number = float(value[:-1]) * units[value[-1]] if value[-1] in units else float(value)
        assert number == pytest.approx(VALUES[name])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_loop_bench_measurements_on_the_macro(tmp_path):
    shutil.copy(DECK, tmp_path / "loop_macro.sp")
    run = subprocess.run(["ngspice", "-b", "loop_macro.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120,
                         env={**os.environ, "HOME": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("v", "i"):
        shutil.copy(tmp_path / f"dm_{name}.dat", tmp_path / f"cm_{name}.dat")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py"), "--ugbw",
                           "--folder", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    ugbw, margin = analytic_figures()
    assert float(figures["ugbw_mhz"]) * 1e6 == pytest.approx(ugbw, rel=0.05)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=3)
