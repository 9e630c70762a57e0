import math
from dataclasses import replace

import numpy as np
import pytest

from skycid import model
from skycid.measure import MeasureError
from skycid.transform import FULL_SCALE, PERIOD, Prototype

CASES = "tests/cases/"
NOISY = model.Parameters(jitter=10e-12, ktc=True, comparator_noise=0.5e-3,
                         noise_density=75e-9, cap_mismatch=7e-4)


def tone_average(amplitude, frequency, phase, length):
    """Mean of amplitude cos(w t + phase) over each period, which is what
    an ideal integrator sees."""
    omega = 2 * math.pi * frequency
    edges = omega * PERIOD * np.arange(length + 1) + phase
    return amplitude * np.diff(np.sin(edges)) / (omega * PERIOD)


def test_ideal_loop_is_the_prototype_sample_by_sample():
    for level in (0.3137, -0.4123):
        v1, v2, y = model.prototype(np.full(2000, level))
        run = model.simulate(model.Parameters(), 2000, dc=level * FULL_SCALE)
        assert np.array_equal(run.y, y)
        assert np.allclose(run.v2 / FULL_SCALE, v2, atol=1e-9)
        assert np.allclose(run.v1 / FULL_SCALE, v1, atol=1e-9)


def test_ideal_loop_with_a_tone_is_the_prototype():
    frequency = model.coherent_frequency(40e3, 4096)
    x = tone_average(0.5, frequency, 0.3, 4096)
    _, v2, y = model.prototype(x)
    run = model.simulate(model.Parameters(), 4096, amplitude=0.5 * FULL_SCALE,
                         frequency=frequency, phase=0.3)
    assert np.array_equal(run.y, y)
    assert np.allclose(run.v2 / FULL_SCALE, v2, atol=1e-8)


def test_direct_path_restores_the_prototype_when_the_pulse_spills():
    # theta 0.6: a fifth of the pulse lands after the next sample
    c = Prototype()
    direct = c.a2 * c.b1 * 0.2 * FULL_SCALE
    _, v2, y = model.prototype(np.full(1500, 0.2371))
    level = 0.2371 * FULL_SCALE
    restored = model.simulate(replace(model.Parameters(), theta=0.6, direct=direct), 1500, dc=level)
    assert np.array_equal(restored.y, y)
    assert np.allclose(restored.v2 / FULL_SCALE, v2, atol=1e-9)
    for wrong in (0.0, -direct):
        run = model.simulate(replace(model.Parameters(), theta=0.6, direct=wrong), 1500, dc=level)
        assert not np.array_equal(run.y, y)


def test_dc_means_follow_the_input():
    values = model.read_parameters(CASES + "model_parameters.txt")
    p = model.corner_parameters(values, 27, 7e-4)
    for level in (0.4, -0.4):
        assert model.dc_mean(p, level) == pytest.approx(level, abs=0.02)
    # a sign slip in the DAC would stick the loop at one rail
    flipped = replace(p, idac=-p.idac)
    assert abs(model.dc_mean(flipped, 0.4) - 0.4) > 0.3


def test_alias_rejection_of_an_ideal_integrator():
    offset = model.coherent_frequency(100e3, 2 ** 14)
    expected = 20 * math.log10((1 / PERIOD - offset) / offset)
    assert model.alias_rejection(model.Parameters(), length=2 ** 14) == pytest.approx(expected, abs=1)


def test_ideal_sndr_at_minus_6_dbfs():
    # 69.4 dB for the worst of four tones at tt, 2^17 points
    sndr, run = model.tone_sndr(model.Parameters(), -6, length=2 ** 15)
    assert 68 < sndr < 72
    assert 0.3 < run.v1_peak < 0.7


def test_same_seed_same_bitstream():
    first = model.simulate(NOISY, 3000, dc=0.1, seed=7)
    again = model.simulate(NOISY, 3000, dc=0.1, seed=7)
    other = model.simulate(NOISY, 3000, dc=0.1, seed=8)
    assert np.array_equal(first.y, again.y)
    assert not np.array_equal(first.y, other.y)


def test_corner_parameters_timing():
    values = model.read_parameters(CASES + "model_parameters.txt")
    p = model.corner_parameters(values, 85, 7e-4)
    assert p.theta == pytest.approx((25.8e-9 - 1.2e-9) / PERIOD)
    assert p.width == pytest.approx((49.7e-9 - 25.8e-9) / PERIOD)
    assert p.temperature == 85 and p.jitter == 10e-12


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "absent.txt")
    good = open(CASES + "model_parameters.txt").read()
    cases = {
        "garbled": good.replace("c1 = 5.52e-12", "c1 = 5.52e-12 F"),
        "missing": good.replace("idac = 3.96e-05\n", ""),
        "twice": good + "rin = 40000\n",
        "negative": good.replace("rin = 40150", "rin = -40150"),
        "nan": good.replace("leak2 = 0.0021", "leak2 = nan"),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.read_parameters(path)


def test_an_unstable_loop_still_gives_its_figures():
    # b2 at half: a2 b1 / b2 = 0.89, near the edge of stability
    p = replace(model.Parameters(), gain2_dac=0.1, v1_range=1.3, v2_range=1.5)
    sndr, run = model.tone_sndr(p, -6, length=2 ** 13)
    assert sndr < 55
    assert run.v2_peak == pytest.approx(1.5)
    assert model.overload_recovery(p, clocks=64) is None
