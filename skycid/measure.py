"""Measurements on ngspice output: bitstream means, SNDR and loop margins."""

import math
import re

import numpy as np
from scipy.signal.windows import blackmanharris, hann

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class MeasureError(ValueError):
    """Raised for missing, garbled or unusable input."""


# Bitstream statistics

def triangle_weights(window=128):
    if window <= 0 or window % 2:
        raise MeasureError("window must be a positive even number")
    half = np.arange(1, window // 2 + 1, dtype=float)
    return np.concatenate([half, half[::-1]])


def triangular_mean(bits, settle=16, window=128):
    """Weighted mean of a 0/1 bitstream in full-scale units (+-1).

    The first `settle` decisions are dropped, and the next `window` are
    weighted 1, 2, ... window/2, window/2, ... 1.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < settle + window:
        raise MeasureError(f"need {settle + window} decisions, got {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    weights = triangle_weights(window)
    levels = 2 * bits[settle:settle + window] - 1
    return float(np.dot(weights, levels) / weights.sum())


def sample_bits(times, values, edges, threshold):
    """Logic level of a waveform at each edge time, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise MeasureError("waveform is empty or ragged")
    if edges.min() < times[0] or edges.max() > times[-1]:
        raise MeasureError("sample times fall outside the waveform")
    return (np.interp(edges, times, values) > threshold).astype(int)


# Worst case

def worst(values, sense):
    """The worst of several figures: 'max' limits pick the largest."""
    values = [float(v) for v in values]
    if not values or any(math.isnan(v) for v in values):
        raise MeasureError("no figures, or a NaN among them")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


# Spectrum

def record(samples, least=256):
    """A finite one-dimensional record of at least `least` samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < least:
        raise MeasureError(f"need at least {least} samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds NaN or infinity")
    return samples


def sndr_db(samples, fs, band, signal_bins=4):
    """SNDR of a tone in [0, band] from a record, Blackman-Harris window.

    The tone is the largest in-band bin; it and `signal_bins` bins either
    side count as signal, DC and its window leakage are left out, and the
    rest of the band is noise and distortion.
    """
    return sndr_in_bands_db(samples, fs, [band], signal_bins)[0]


def sndr_in_bands_db(samples, fs, bands, signal_bins=4):
    """SNDR of one tone in each band [0, band] of one record, in the order
    of `bands`, Blackman-Harris window.

    The tone is the largest bin of the widest band, DC and its window
    leakage left out. It and `signal_bins` bins either side count as signal,
    and they must lie inside the narrowest band, so that every band holds
    the same signal. Noise and distortion are the rest of each band.
    """
    samples = record(samples)
    bands = [float(band) for band in bands]
    if not bands or min(bands) <= 0 or max(bands) > fs / 2:
        raise MeasureError("bands must lie between 0 and fs/2")
    length = samples.size
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackmanharris(length, sym=False))) ** 2
    lasts = [int(band / fs * length) for band in bands]
    if min(lasts) <= 2 * signal_bins + 2:
        raise MeasureError("band holds too few bins")
    widest = spectrum[:max(lasts) + 1].copy()
    widest[:signal_bins + 1] = 0
    tone = int(np.argmax(widest))
    if tone + signal_bins > min(lasts):
        raise MeasureError(f"the tone at bin {tone} lies outside the narrowest band")
    low, high = max(tone - signal_bins, 0), tone + signal_bins + 1
    signal = widest[low:high].sum()
    widest[low:high] = 0
    result = []
    for last in lasts:
        noise = widest[:last + 1].sum()
        if signal <= 0 or noise <= 0:
            raise MeasureError("no tone, or no noise, in band")
        result.append(float(10 * np.log10(signal / noise)))
    return result


def fit_tone(times, samples, frequency):
    """Offset, sine and cosine amplitudes of a tone of known frequency, by
    least squares, with the phase taken from t = 0."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or times.shape != samples.shape:
        raise MeasureError("record is short or ragged")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds NaN or infinity")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(offset), float(sine), float(cosine)


def band_power(samples, fs, band):
    """Power of a record between DC and `band`, from a Hann-windowed spectrum.

    The DC bin is left out, so remove any offset first. Meant for short
    records where sndr_db's signal bins would fill the band.
    """
    samples = record(samples)
    length = samples.size
    last = int(band / fs * length)
    if last < 2:
        raise MeasureError("band holds too few bins")
    window = hann(length, sym=False)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    return float(2 * spectrum[1:last + 1].sum() / (length * np.sum(window ** 2)))


# ngspice output

def read_figures(text):
    """'name = number' lines of a log, as {name: [values]}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_wrdata(path, vectors, complex_values=True):
    """Scale and vectors of an ngspice `wrdata` file.

    wrdata writes, for each vector, its scale then its value (real and
    imaginary parts for an AC sweep), so a row holds 3 * vectors numbers,
    or 2 * vectors for a transient.
    """
    width = 3 if complex_values else 2
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from error
    if table.ndim != 2 or table.shape[1] != width * vectors:
        raise MeasureError(f"{path}: expected {width * vectors} columns")
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, width * k], scale):
            raise MeasureError(f"{path}: vectors have different scales")
    if np.any(np.diff(scale) < 0) or (complex_values and np.any(np.diff(scale) == 0)):
        raise MeasureError(f"{path}: scale is not increasing")
    if complex_values:
        columns = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    else:
        columns = [table[:, 2 * k + 1] for k in range(vectors)]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise MeasureError(f"{path} holds NaN or infinity")
    return scale, columns


# Loop gain

def tian_loop_gain(vx, vy, iv):
    """Loop gain from Tian's double injection at one break.

    Voltage run: v(y) - v(x) = 1 gives Tv = -vx / vy.  Current run: a unit
    current into x, of which iv flows on through the break to y, gives
    Ti = (1 - iv) / iv.  Middlebrook's combination holds for bilateral
    loops too.
    """
    tv = -np.asarray(vx) / np.asarray(vy)
    ti = (1 - np.asarray(iv)) / np.asarray(iv)
    return (tv * ti - 1) / (tv + ti + 2)


def falling_crossings(frequency, gain):
    """Frequencies where |gain| falls through 1, log-interpolated, with the
    index of the point just past each."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise MeasureError("sweep is empty or ragged")
    found = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0] + 1:
        f0, f1 = np.log(frequency[k - 1]), np.log(frequency[k])
        m0, m1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
        found.append((float(np.exp(f0 - m0 * (f1 - f0) / (m1 - m0))), int(k)))
    if not found:
        raise MeasureError("gain never falls through 1")
    return found


def unity_gain_frequency(frequency, gain):
    """First frequency where |gain| falls through 1."""
    return falling_crossings(frequency, gain)[0][0]


def phase_margin(frequency, loop_gain):
    """Smallest phase margin in degrees over the falling unity crossings.

    The loop gain carries the negative-feedback sign (1 + T = 0 at
    oscillation). Its phase is unwrapped up from the lowest frequency, where
    it lies within +-180 degrees, and the margin at a crossing is its
    distance from -180 or +180, whichever is nearer, so a lead past 180
    counts as little margin. A loop that starts above unity gain with more
    than 90 degrees of phase is positive feedback at low frequency, and
    gets no more margin than its distance from 180 there.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    margins = []
    for crossing, k in falling_crossings(frequency, loop_gain):
        at = np.interp(np.log(crossing), np.log(frequency[k - 1:k + 1]), phase[k - 1:k + 1])
        margins.append(180 - abs(at))
    if abs(loop_gain[0]) > 1 and abs(phase[0]) > 90:
        margins.append(180 - abs(phase[0]))
    return float(min(margins))
