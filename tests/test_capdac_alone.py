import os
import subprocess
import sys
from pathlib import Path

import pytest
from scripts import load

from skycid.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
bench = load("capdac_alone", "benches/capdac_alone.py")


def netlist_lines():
    return bench.subcircuit_lines((CASES / "capdac_netlist.spice").read_text(), "capdac")


def test_cd2_is_the_unit_between_the_plates_and_their_wiring():
    lines = netlist_lines()
    p_side = bench.extracted_cd2(lines, "s2p")
    assert (p_side["top"], p_side["bottom"]) == ("tp", "bp")
    assert (p_side["w"], p_side["l"], p_side["count"]) == (6.92, 6.92, 1)
    # both orders of the two plates count, bp-vcm and tp-vss don't
    assert p_side["wiring"] == pytest.approx(4.75e-15)
    n_side = bench.extracted_cd2(lines, "s2n")
    assert (n_side["top"], n_side["bottom"], n_side["wiring"]) == ("tn", "bn", pytest.approx(4.5e-15))


def test_a_netlist_without_the_switch_or_the_unit_fails():
    lines = netlist_lines()
    with pytest.raises(MeasureError):
        bench.extracted_cd2([line for line in lines if not line.startswith("XM30")], "s2p")
    with pytest.raises(MeasureError):
        bench.extracted_cd2([line for line in lines if not line.startswith("X28")], "s2p")
    with pytest.raises(MeasureError):
        bench.extracted_cd2([line.replace("w=6.92", "") for line in lines], "s2p")
    with pytest.raises(MeasureError):
        bench.subcircuit_lines("* nothing but a title\n.end\n", "capdac")
    with pytest.raises(MeasureError):
        bench.spice_number("6.92x")


def test_spice_numbers_take_their_scale():
    assert bench.spice_number("0.25f") == pytest.approx(0.25e-15)
    assert bench.spice_number("2meg") == pytest.approx(2e6)
    assert bench.spice_number("4.5e-15") == 4.5e-15


def test_one_unit_of_100_ff_reads_one():
    # 100 fF stepped by 0.8 V moves 80 fC; each plate swings half of it about vcm
    charges = [40e-15, -40e-15, 40e-15]
    ratios = bench.step_ratios(charges, (0, 1, 0), 100e-15, 0.8, "p")
    assert ratios == {"dec 0 to 1": pytest.approx(1.0), "dec 1 to 0": pytest.approx(1.0)}


def test_a_halved_unit_or_a_swapped_side_does_not():
    charges = [40e-15, -40e-15, 40e-15]
    assert list(bench.step_ratios(charges, (0, 1, 0), 50e-15, 0.8, "p").values()) == pytest.approx([2.0, 2.0])
    assert list(bench.step_ratios(charges, (0, 1, 0), 100e-15, 0.8, "n").values()) == pytest.approx([-1.0, -1.0])
    with pytest.raises(MeasureError):
        bench.step_ratios(charges, (0, 0, 0), 100e-15, 0.8, "p")


def test_the_reference_unit_reads_its_capacitance():
    assert bench.reference_capacitance(-80e-15, 0.8) == pytest.approx(100e-15)
    with pytest.raises(MeasureError):
        bench.reference_capacitance(80e-15, 0.8)


def test_charges_come_from_the_print_lines_only():
    log = (CASES / "capdac_alone.log").read_text()
    charges = bench.read_prints(log, ["q_p0", "q_n1", "qref_p"])
    assert charges == {"q_p0": -4.1429e-14, "q_n1": -4.1404e-14, "qref_p": -7.997584e-14}
    with pytest.raises(MeasureError):
        bench.read_prints(log, ["q_p0", "qref_n"])
    with pytest.raises(MeasureError):
        bench.read_prints(log + "q_p0 = 1e-14\n", ["q_p0"])


def test_the_bench_fails_without_its_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "missing.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_VREFP="1.3", SIGNOFF_VREFN="0.5")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "capdac_alone.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "charge_ratio" not in done.stdout
