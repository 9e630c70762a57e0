"""The integrator and DAC passives are the ones the transform asks for."""

from pathlib import Path

import pytest

from skycid.kit import cap_mim_m3_1, devices, mim_mismatch, res_high_po
from skycid.transform import transform

ROOT = Path(__file__).resolve().parent.parent
ROUNDING = 0.005


def value(path, instance, function):
    model, params = devices(ROOT / path)[instance]
    assert model.endswith(function.__name__)
    return function(float(params["w"]), float(params["l"]))


@pytest.mark.parametrize("side", ["p", "n"])
def test_input_resistors(side):
    total = sum(value("spice/int1.spice", f"int1/xrin{side}{unit}", res_high_po) for unit in "ab")
    assert total == pytest.approx(transform().rin, rel=ROUNDING)


@pytest.mark.parametrize("side", ["p", "n"])
def test_input_units_are_dac_units(side):
    # Rin is two of Rdac's units, so the ratio holds whatever the sheet and head resistance
    dac = devices(ROOT / "spice/rzdac.spice")["rzdac/xrp"]
    for unit in "ab":
        assert devices(ROOT / "spice/int1.spice")[f"int1/xrin{side}{unit}"] == dac


@pytest.mark.parametrize("side", ["p", "n"])
def test_integrating_capacitors(side):
    total = sum(value("spice/int1.spice", f"int1/xc1{side}{unit}", cap_mim_m3_1) for unit in "abcd")
    assert total == pytest.approx(transform().c1, rel=ROUNDING)


@pytest.mark.parametrize("instance", ["rzdac/xrp", "rzdac/xrn"])
def test_dac_resistors(instance):
    assert value("spice/rzdac.spice", instance, res_high_po) == pytest.approx(transform().rdac, rel=ROUNDING)


def test_kit_formulas_on_known_sizes():
    # 20 squares of 325 ohm plus one head, and a 10 um square MIM
    assert res_high_po(1.0, 20.0) == pytest.approx(345.8312 / 1.1548 + 325 * 20.247 / 0.999)
    assert cap_mim_m3_1(10.0, 10.0) == pytest.approx(2e-15 * 10.15 ** 2)
    # 0.47 % um over the drawn side plus the kit's 0.15 um growth
    assert mim_mismatch(9.85, 9.85) == pytest.approx(4.7e-4)
    assert mim_mismatch(19.85, 19.85) == pytest.approx(2.35e-4)


def test_devices_reads_continuations_and_scopes(tmp_path):
    deck = tmp_path / "a.spice"
    deck.write_text(".subckt top a b\nXR1 a b 0 sky130_fd_pr__res_high_po\n+ w=2 l=10 $ note\n.ends\n")
    assert devices(deck) == {"top/xr1": ("sky130_fd_pr__res_high_po", {"w": "2", "l": "10"})}


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        res_high_po(2.0, 245.0)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        cap_mim_m3_1(52.25, 52.25)
    with pytest.raises(RuntimeError):
        mim_mismatch(6.92, 6.92)
