import numpy as np
import pytest

from skycid.measure import (MeasureError, band_power, fit_tone, phase_margin, read_figures,
                            read_wrdata, sample_bits, sndr_db, sndr_in_bands_db, tian_loop_gain,
                            triangle_weights, triangular_mean, unity_gain_frequency, worst)

FS = 20.48e6
BAND = 160e3


# Triangular mean

def test_triangle_weights_are_symmetric_ramps():
    weights = triangle_weights(128)
    assert weights[:3].tolist() == [1, 2, 3]
    assert weights[62:66].tolist() == [63, 64, 64, 63]
    assert weights.sum() == 4160


def test_triangular_mean_of_known_sequence():
    # 32 ones then 96 zeros: (528 - 3632) / 4160, not the plain mean of -0.5
    window = [1] * 32 + [0] * 96
    expected = (528 - (4160 - 528)) / 4160
    assert triangular_mean([0] * 16 + window) == pytest.approx(expected)
    assert triangular_mean([1] * 16 + window) == pytest.approx(expected)
    assert triangular_mean([0] * 16 + window[::-1]) == pytest.approx(expected)
    inverted = [1 - bit for bit in window]
    assert triangular_mean([0] * 16 + inverted) == pytest.approx(-expected)


def test_triangular_mean_of_a_dc_pattern():
    # a +0.4 FS input gives 7 ones in 10 decisions
    pattern = ([1, 1, 0, 1, 1, 0, 1, 0, 1, 1] * 20)[:144]
    assert triangular_mean(pattern) == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("bits", [[1] * 143, [1] * 143 + [2], [1] * 143 + [0.5]])
def test_triangular_mean_rejects_short_or_garbled_streams(bits):
    with pytest.raises(MeasureError):
        triangular_mean(bits)


def test_sample_bits_picks_the_level_at_each_edge():
    times = np.array([0.0, 1.0, 1.1, 2.0, 2.1, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert sample_bits(times, values, [0.5, 1.5, 2.5], 0.9).tolist() == [0, 1, 0]
    with pytest.raises(MeasureError):
        sample_bits(times, values, [3.5], 0.9)


# Worst case

@pytest.mark.parametrize("values", [[0.021, 0.012], [0.012, 0.021]])
def test_worst_of_a_max_limit_is_the_largest(values):
    assert worst(values, "max") == 0.021


@pytest.mark.parametrize("values", [[22.9, 24.1], [24.1, 22.9]])
def test_worst_of_a_min_limit_is_the_smallest(values):
    assert worst(values, "min") == 22.9


@pytest.mark.parametrize("values, sense", [([], "max"), ([1.0, float("nan")], "min"), ([1.0], "mean")])
def test_worst_rejects_empty_nan_or_unknown_sense(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)


# SNDR

def test_sndr_of_a_sine_in_known_noise():
    rng = np.random.default_rng(7)
    length = 2 ** 16
    bins = 131
    amplitude, sigma = 0.5, 1e-3
    t = np.arange(length)
    record = amplitude * np.sin(2 * np.pi * bins * t / length) + sigma * rng.standard_normal(length)
    # white noise spreads over fs/2, and the band holds BAND / (FS / 2) of it
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (FS / 2)))
    assert sndr_db(record, FS, BAND) == pytest.approx(expected, abs=0.5)


def test_sndr_falls_6_db_for_half_the_tone():
    rng = np.random.default_rng(3)
    length = 2 ** 15
    t = np.arange(length)
    noise = 1e-3 * rng.standard_normal(length)
    full = sndr_db(0.5 * np.sin(2 * np.pi * 67 * t / length) + noise, FS, BAND)
    half = sndr_db(0.25 * np.sin(2 * np.pi * 67 * t / length) + noise, FS, BAND)
    assert full - half == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("record", [np.zeros(100), np.full(4096, np.nan), np.zeros(4096)])
def test_sndr_rejects_short_garbled_or_silent_records(record):
    with pytest.raises(MeasureError):
        sndr_db(record, FS, BAND)


# Bands of 40, 80, 160 and 320 kHz with 2^14 points are 32, 64, 128 and 256
# bins wide. Coherent spurs in each band stand in for the noise, so every
# SNDR is known exactly: the window spreads each over the same few bins.
BANDS = [40e3, 80e3, 160e3, 320e3]


def tones(parts, length=2 ** 14):
    n = np.arange(length)
    return sum(amplitude * np.sin(2 * np.pi * bins * n / length + 0.3 * bins)
               for bins, amplitude in parts)


def test_sndr_in_bands_of_known_spurs():
    record = tones([(21, 1.0), (12, 1e-3), (50, 2e-3), (100, 3e-3), (200, 4e-3), (400, 0.5)])
    expected = [10 * np.log10(1 / total) for total in (1e-6, 5e-6, 14e-6, 30e-6)]
    assert sndr_in_bands_db(record, FS, BANDS) == pytest.approx(expected, abs=1e-6)
    # the order of the bands is kept
    backwards = sndr_in_bands_db(record, FS, BANDS[::-1])
    assert backwards == pytest.approx(expected[::-1], abs=1e-6)


def test_sndr_in_bands_is_sndr_db_in_each_band():
    rng = np.random.default_rng(5)
    record = tones([(27, 0.5)]) + 1e-3 * rng.standard_normal(2 ** 14)
    for band, value in zip(BANDS, sndr_in_bands_db(record, FS, BANDS)):
        assert value == sndr_db(record, FS, band)


@pytest.mark.parametrize("bins", [29, 40])
def test_sndr_in_bands_refuses_a_tone_outside_the_narrowest_band(bins):
    # the tone's signal bins reach bin 33, or the tone sits in the 80 kHz band
    with pytest.raises(MeasureError):
        sndr_in_bands_db(tones([(bins, 1.0), (12, 1e-3)]), FS, BANDS)


def test_sndr_refuses_a_tone_whose_bins_cross_the_band_edge():
    # 40 kHz is bin 32 here: a tone at bin 29 reaches bin 33, one at 28 does not
    assert sndr_db(tones([(27, 1.0), (12, 1e-3)]), FS, 40e3) == pytest.approx(60, abs=1e-6)
    with pytest.raises(MeasureError):
        sndr_db(tones([(29, 1.0), (12, 1e-3)]), FS, 40e3)


@pytest.mark.parametrize("record, bands", [
    (np.full(2 ** 14, np.nan), BANDS), (np.zeros(100), BANDS),
    (tones([(21, 1.0)]), []), (tones([(21, 1.0)]), [40e3, FS])])
def test_sndr_in_bands_refuses_garbled_input(record, bands):
    with pytest.raises(MeasureError):
        sndr_in_bands_db(record, FS, bands)


def test_fit_tone_finds_offset_and_phase():
    times = np.arange(1024) / FS
    frequency = 3 * FS / 1024
    phase = 2 * np.pi * frequency * times
    record = 0.1 - 0.4 * np.sin(phase) + 0.2 * np.cos(phase) + 0.3 * np.sin(2 * np.pi * 300 * np.arange(1024) / 1024)
    assert fit_tone(times, record, frequency) == pytest.approx((0.1, -0.4, 0.2), abs=1e-9)


def test_band_power_counts_an_in_band_tone_and_not_one_outside():
    n = np.arange(1024)
    spur, outside = 0.01 * np.sin(2 * np.pi * 5 * n / 1024), 0.3 * np.sin(2 * np.pi * 300 * n / 1024)
    # a coherent tone holds its power in three Hann bins, all in the band
    assert band_power(spur + outside, FS, BAND) == pytest.approx(0.01 ** 2 / 2, rel=1e-9)
    assert band_power(2 * spur, FS, BAND) == pytest.approx(4 * 0.01 ** 2 / 2, rel=1e-9)


@pytest.mark.parametrize("record", [np.zeros(100), np.full(1024, np.nan)])
def test_band_power_rejects_short_or_garbled_records(record):
    with pytest.raises(MeasureError):
        band_power(record, FS, BAND)


# ngspice output

def test_read_figures_takes_only_name_number_lines():
    text = "delay_ns = 24.7\nnoise: 3\n  delay_ns = 25.1  \nbad = 1.2.3\npower_mw = 1e0\n"
    assert read_figures(text) == {"delay_ns": [24.7, 25.1], "power_mw": [1.0]}


def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_gives_complex_columns(tmp_path):
    path = write(tmp_path / "a.dat", " 1e3 1 2 1e3 3 -4\n 1e4 5 6 1e4 7 8\n")
    frequency, (first, second) = read_wrdata(path, 2)
    assert frequency.tolist() == [1e3, 1e4]
    assert first.tolist() == [1 + 2j, 5 + 6j]
    assert second.tolist() == [3 - 4j, 7 + 8j]


@pytest.mark.parametrize("text", ["", "1e3 1 2\n", "1e3 1 x 1e3 3 4\n",
                                  "1e3 1 2 2e3 3 4\n", "1e4 1 2 1e4 3 4\n1e3 1 2 1e3 3 4\n",
                                  "1e3 nan 2 1e3 3 4\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "a.dat", text), 2)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", 1)


# Loop gain

def runs_for(gain, zout, zin):
    """Tian's two runs on a loop of transconductance gain, output and input impedance."""
    # voltage run: vy = vx + 1, vx = -zout (gain vy + vy / zin)
    vy = 1 / (1 + zout * (gain + 1 / zin))
    vx = vy - 1
    # current run: 1 = v (gain + 1 / zout + 1 / zin), iv = v / zin
    v = 1 / (gain + 1 / zout + 1 / zin)
    return vx, vy, v / zin


def test_tian_gives_the_loop_gain_of_a_loaded_loop():
    gain, zout, zin = 2e-3, 50e3 + 10e3j, 20e3 - 5e3j
    exact = gain * zout * zin / (zout + zin)
    assert tian_loop_gain(*runs_for(gain, zout, zin)) == pytest.approx(exact)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 8001)
    s = 2j * np.pi * frequency
    pole1, pole2 = 2 * np.pi * 1e4, 2 * np.pi * 100e6
    loop = 1e4 / ((1 + s / pole1) * (1 + s / pole2))
    crossing = unity_gain_frequency(frequency, loop)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4) + np.arctan(crossing / 100e6))
    assert phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    assert 50 < expected < 60
    # the same loop with positive feedback has no margin
    assert phase_margin(frequency, -loop) < 10


def test_phase_margin_counts_a_lead_past_180_as_little_margin():
    frequency = np.logspace(3, 10, 8001)
    # the phase climbs from 0 to about +183 degrees before the gain falls through 1
    climb = np.clip(np.log10(frequency / 1e4) / 2, 0, 1) * 183
    lead = 1e4 / (1 + frequency / 1e4) * np.exp(1j * np.radians(climb))
    assert phase_margin(frequency, lead) == pytest.approx(-3, abs=0.5)


def test_phase_margin_takes_the_worst_crossing():
    frequency = np.logspace(3, 10, 8001)
    s = 2j * np.pi * frequency
    # rises through 1 (integrator network), falls through 1 near 80 MHz
    loop = (s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 1e5)) * 3 / (1 + s / (2 * np.pi * 4e7)) ** 2
    assert phase_margin(frequency, loop) < 90


def test_loop_gain_that_never_crosses_fails():
    frequency = np.logspace(3, 6, 50)
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.full(50, 0.5 + 0j))
