import math
from dataclasses import replace

import numpy as np
import pytest
from scripts import load

from skycid import model
from skycid.measure import MeasureError
from skycid.transform import FULL_SCALE, PERIOD, Prototype

CASES = "tests/cases/"
NOISY = model.Parameters(jitter=10e-12, ktc=True, comparator_noise=0.5e-3,
                         noise_white=69e-9, noise_corner=1.8e3, cap_mismatch=7e-4)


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
        assert np.array_equal(run.y[0], y)
        assert np.allclose(run.v2[0] / FULL_SCALE, v2, atol=1e-9)
        assert np.allclose(run.v1[0] / FULL_SCALE, v1, atol=1e-9)


def test_ideal_loop_with_a_tone_is_the_prototype():
    frequency = model.coherent_frequency(40e3, 4096)
    x = tone_average(0.5, frequency, 0.3, 4096)
    _, v2, y = model.prototype(x)
    run = model.simulate(model.Parameters(), 4096, amplitude=0.5 * FULL_SCALE,
                         frequency=frequency, phase=0.3)
    assert np.array_equal(run.y[0], y)
    assert np.allclose(run.v2[0] / FULL_SCALE, v2, atol=1e-8)


def test_direct_path_restores_the_prototype_when_the_pulse_spills():
    # theta 0.6: a fifth of the pulse lands after the next sample
    c = Prototype()
    direct = c.a2 * c.b1 * 0.2 * FULL_SCALE
    _, v2, y = model.prototype(np.full(1500, 0.2371))
    level = 0.2371 * FULL_SCALE
    restored = model.simulate(replace(model.Parameters(), theta=0.6, direct=direct), 1500, dc=level)
    assert np.array_equal(restored.y[0], y)
    assert np.allclose(restored.v2[0] / FULL_SCALE, v2, atol=1e-9)
    for wrong in (0.0, -direct):
        run = model.simulate(replace(model.Parameters(), theta=0.6, direct=wrong), 1500, dc=level)
        assert not np.array_equal(run.y[0], y)


def test_dc_means_follow_the_input():
    values = model.read_parameters(CASES + "model_parameters.txt")
    p = model.corner_parameters(values, 27, 7e-4)
    for level in (0.4, -0.4):
        means = model.dc_mean(p, level)
        assert means.shape == (len(model.SEEDS),)
        assert means == pytest.approx(level, abs=0.02)
    # a sign slip in the DAC would stick the loop at one rail
    flipped = replace(p, idac=-p.idac)
    assert np.all(np.abs(model.dc_mean(flipped, 0.4) - 0.4) > 0.3)


def test_alias_rejection_of_an_ideal_integrator():
    offset = model.coherent_frequency(100e3, 2 ** 14)
    expected = 20 * math.log10((1 / PERIOD - offset) / offset)
    rejection = model.alias_rejection(model.Parameters(), length=2 ** 14, seeds=(1, 2))
    assert rejection == pytest.approx(expected, abs=1)


def test_ideal_sndr_at_minus_6_dbfs():
    # 69.4 dB for the worst of four tones at tt, 2^17 points
    sndr, run = model.tone_sndr(model.Parameters(), -6, length=2 ** 15, seeds=(1,))
    assert 68 < sndr[0, model.SPEC] < 72
    assert 0.3 < run.v1_peak[0] < 0.7
    # quantization noise falls by about 15 dB an octave of R
    assert np.all(np.diff(sndr[0]) > 10)


def test_same_seed_same_bitstream():
    first = model.simulate(NOISY, 3000, dc=0.1, seeds=(7,))
    again = model.simulate(NOISY, 3000, dc=0.1, seeds=(7,))
    other = model.simulate(NOISY, 3000, dc=0.1, seeds=(8,))
    assert np.array_equal(first.y, again.y)
    assert not np.array_equal(first.y, other.y)


@pytest.mark.parametrize("theta", [0.5, 0.6])
def test_batched_seeds_and_levels_are_the_single_runs_bit_for_bit(theta):
    # theta 0.6 spills the pulse past the next sample
    p = replace(NOISY, theta=theta, ota1_gain=2800, ota1_gbw=91e6, v1_range=0.55, v2_range=0.8,
                comparator_hysteresis=2e-4, comparator_offset=-4e-4, leak2=-0.0013)
    frequency = model.coherent_frequency(40e3, 2500)
    amplitudes, seeds = [0.2, 0.8], (3, 11, 4)
    batch = model.simulate(p, 2500, amplitude=amplitudes, frequency=frequency, seeds=seeds)
    assert batch.y.shape == (6, 2500)
    clipped = 0
    for i, amplitude in enumerate(amplitudes):
        for j, seed in enumerate(seeds):
            one = model.simulate(p, 2500, amplitude=amplitude, frequency=frequency, seeds=(seed,))
            row = i * len(seeds) + j
            for name in ("y", "v1", "v2", "v1_peak", "v2_peak"):
                assert np.array_equal(getattr(one, name)[0], getattr(batch, name)[row])
            clipped += one.v1_peak[0] == p.v1_range
    # the louder tone clips v1, so the clipped path is covered too
    assert clipped == len(seeds)


def test_each_seed_draws_its_own_phase_and_errors():
    first, second = model.draw(1, NOISY, 100), model.draw(2, NOISY, 100)
    assert first.phase != second.phase
    assert first.gain2_in != second.gain2_in and first.gain2_dac != second.gain2_dac
    assert not np.array_equal(first.edges, second.edges)
    assert not np.array_equal(first.input_noise, second.input_noise)


def test_corner_parameters_timing():
    values = model.read_parameters(CASES + "model_parameters.txt")
    p = model.corner_parameters(values, 85, 7e-4)
    assert p.theta == pytest.approx((25.8e-9 - 1.2e-9) / PERIOD)
    assert p.width == pytest.approx((49.7e-9 - 25.8e-9) / PERIOD)
    assert p.temperature == 85 and p.jitter == 10e-12


def test_input_noise_is_white_plus_flicker():
    # density w^2 (1 + fc/f): with fc = 20 kHz, 1 to 40 kHz holds
    # 39 + 20 ln 40 = 112.8 parts and 100 to 500 kHz 400 + 20 ln 5 = 432.2
    length = 2 ** 16
    p = replace(model.Parameters(), noise_white=1.0, noise_corner=20e3)
    samples = np.concatenate([model.input_noise(np.random.default_rng(seed), p, length)
                              for seed in range(8)]).reshape(8, length)
    power = np.mean(np.abs(np.fft.rfft(samples, axis=1)) ** 2, axis=0)
    frequency = np.fft.rfftfreq(length, PERIOD)

    def band(low, high):
        return power[(frequency >= low) & (frequency < high)].sum()

    assert band(1e3, 40e3) / band(100e3, 500e3) == pytest.approx(112.8 / 432.2, rel=0.05)
    # held for a clock, white samples of w^2 fs / 2 give w^2 in the band
    white = model.input_noise(np.random.default_rng(1), replace(p, noise_corner=0.0), length)
    assert np.var(white) == pytest.approx(0.5 / PERIOD, rel=0.02)


def test_tone_lies_inside_the_narrowest_band():
    for length in (2 ** 13, 2 ** 15, 2 ** 16):
        frequency = model.tone_frequency(length)
        cycles = frequency * length * PERIOD
        assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 1
        assert cycles + 4 <= 40e3 * length * PERIOD < cycles + 6
    assert model.tone_frequency(2 ** 16) == pytest.approx(38.44e3, abs=10)
    with pytest.raises(ValueError):
        model.tone_frequency(2 ** 11)


def test_figures_are_means_over_the_same_seeds():
    values = model.read_parameters(CASES + "model_parameters.txt")
    p = model.corner_parameters(values, 27, 7e-4)
    seeds = (1, 2, 3)
    result, sweep = model.figures(p, seeds=seeds, length=2 ** 13)
    sndr = sweep[-6][:, model.SPEC]
    assert result["sndr_db"] == pytest.approx(sndr.mean(), abs=1e-12)
    assert result["sndr_std_db"] == pytest.approx(np.std(sndr, ddof=1), abs=1e-12)
    assert result["sndr_osr64_db"] == result["sndr_db"]
    for column, ratio in enumerate(model.RATIOS):
        curve = [sweep[level][:, column].mean() for level in model.LEVELS_DB]
        assert result[f"peak_sndr_osr{ratio}_db"] == pytest.approx(max(curve), abs=1e-12)
        peak = model.LEVELS_DB[int(np.argmax(curve))]
        assert result[f"peak_sndr_osr{ratio}_std_db"] == pytest.approx(
            np.std(sweep[peak][:, column], ddof=1), abs=1e-12)
    assert result["peak_sndr_db"] == result["peak_sndr_osr64_db"]
    assert result["peak_sndr_std_db"] == result["peak_sndr_osr64_std_db"]
    nominal = model.tone_sndr(replace(p, theta=0.5), -6, length=2 ** 13, seeds=seeds)[0][:, model.SPEC]
    moved = [model.tone_sndr(replace(p, theta=theta), -6, length=2 ** 13, seeds=seeds)[0][:, model.SPEC]
             for theta in (0.45, 0.55)]
    assert result["theta_drop_db"] == pytest.approx(nominal.mean() - min(m.mean() for m in moved), abs=1e-12)
    assert result["dc_mean_pos"] == pytest.approx(model.dc_mean(p, 0.4, seeds=seeds).mean(), abs=1e-12)
    with pytest.raises(ValueError):
        model.figures(p, seeds=(1,), length=2 ** 13)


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
        "negative corner": good.replace("noise_corner = ", "noise_corner = -"),
        "old noise": good.replace("noise_white = ", "noise_density = "),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            model.read_parameters(path)


def test_an_unstable_loop_still_gives_its_figures():
    # b2 at half: a2 b1 / b2 = 0.89, near the edge of stability
    p = replace(model.Parameters(), gain2_dac=0.1, v1_range=1.3, v2_range=1.5)
    sndr, run = model.tone_sndr(p, -6, length=2 ** 13, seeds=(1, 2))
    assert np.all(sndr[:, model.SPEC] < 55)
    assert run.v2_peak == pytest.approx([1.5, 1.5])
    # a seed whose -6 dBFS span already fills the clip levels reads as
    # recovered, so figures leaves the figure out unless every seed recovers
    assert None in model.overload_recovery(p, clocks=64, seeds=(1, 2))


def test_sensitivity_steps_one_unit_in_the_last_printed_digit():
    sensitivity = load("model_sensitivity", "extra/model_sensitivity.py")
    assert sensitivity.last_digit("40030.4") == pytest.approx(0.1)
    assert sensitivity.last_digit("5.49119e-12") == pytest.approx(1e-17)
    assert sensitivity.last_digit("-0.00127317") == pytest.approx(1e-8)
    assert sensitivity.last_digit("2087") == 1.0
    assert sensitivity.last_digit("0") is None
    with pytest.raises(ArithmeticError):
        sensitivity.last_digit("1.2.3")


def test_stage2_ratio_of_the_capacitor_ratio():
    bench = load("model_bench", "benches/model.py")
    references = {"SIGNOFF_VREFP": "1.3", "SIGNOFF_VREFN": "0.5"}
    # Cd2 = Cs2 / 2 and 0.8 V between the references give gain2_dac = 0.4 V gain2_in
    assert bench.stage2_ratio({"gain2_in": 0.5, "gain2_dac": 0.2}, references) == pytest.approx(1.0)
    assert bench.stage2_ratio({"gain2_in": 0.5, "gain2_dac": 0.1}, references) == pytest.approx(0.5)
    assert bench.stage2_ratio({"gain2_in": 0.25, "gain2_dac": 0.2}, references) == pytest.approx(2.0)
    with pytest.raises(KeyError):
        bench.stage2_ratio({"gain2_in": 0.5, "gain2_dac": 0.2}, {"SIGNOFF_VREFP": "1.3"})
