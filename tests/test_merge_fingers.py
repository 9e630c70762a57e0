import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def cases():
    return (CASES / "merge_schematic.spice").read_text(), (CASES / "merge_extracted.spice").read_text()


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            name, drain, gate, source, bulk, model, *params = line.split()
            values = dict(param.split("=") for param in params)
            found.append((drain, gate, source, model, float(values["w"]), int(values["nf"]),
                          float(values["ad"]), float(values["as"])))
    return found


def test_fingers_become_the_schematic_devices():
    merged = merge_fingers.merge(*cases(), "top")
    found = devices(merged)
    pair = [d for d in found if d[1] == "inp"]
    assert [(d[4], d[5]) for d in pair] == [(8, 2), (8, 2)]
    assert sum(d[6] + d[7] for d in pair) == pytest.approx(4 * 1.8)
    tail = [d for d in found if d[1] == "bias"]
    assert [(d[4], d[5]) for d in tail] == [(6, 3)]
    assert tail[0][6] == pytest.approx(3 * 0.58)


def test_dummies_and_wiring_are_kept():
    merged = merge_fingers.merge(*cases(), "top")
    dummy = [d for d in devices(merged) if d[:3] == ("xa_tail",) * 3]
    assert [(d[4], d[5]) for d in dummy] == [(4, 1)]
    assert "Cw0 inp outp 1.5e-15" in merged and "Cw1 xa_tail vss 2.5e-15" in merged
    assert "X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in merged
    assert len(devices(merged)) == 5
    assert re.search(r"^\.subckt top inp outp bias vdd vss$", merged, re.M)


def test_a_missing_finger_fails():
    schematic, extracted = cases()
    extracted = extracted.replace("X7 xa_tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2\n", "")
    with pytest.raises(merge_fingers.NetlistError, match="w=4"):
        merge_fingers.merge(schematic, extracted, "top")


def test_a_width_off_by_two_fails():
    schematic, extracted = cases()
    schematic = schematic.replace("w=6 l=2 nf=3", "w=12 l=2 nf=3")
    with pytest.raises(merge_fingers.NetlistError, match="schematic to 12"):
        merge_fingers.merge(schematic, extracted, "top")


def test_a_device_missing_from_the_layout_fails():
    schematic, extracted = cases()
    extracted = extracted.replace("X8 outp vss vdd vdd", "X8 outp vss vdd vss")
    with pytest.raises(merge_fingers.NetlistError, match="no fingers"):
        merge_fingers.merge(schematic, extracted, "top")


def test_garbled_input_fails():
    schematic, extracted = cases()
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge(schematic, extracted.replace("w=2 l=2", "w=2u0 l=2", 1), "top")
    with pytest.raises(merge_fingers.NetlistError, match="has no ad"):
        merge_fingers.merge(schematic, extracted.replace("ad=0.58 ", "", 1), "top")
    with pytest.raises(merge_fingers.NetlistError, match="XMR has no w"):
        merge_fingers.merge(schematic.replace("w=1 l=0.15", "l=0.15"), extracted, "top")
    with pytest.raises(merge_fingers.NetlistError, match="no subcircuit top"):
        merge_fingers.merge(schematic, "* empty\n", "top")


def test_missing_file_fails(tmp_path, capsys):
    status = merge_fingers.main(["top", str(CASES / "merge_schematic.spice"), str(tmp_path / "none.spice"),
                                 str(tmp_path / "out.spice")])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
