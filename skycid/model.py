"""Behavioural model of the SKYCID modulator.

Every voltage is differential (v1 = o1p - o1n, v2 = o2p - o2n, vs = s1p - s1n,
vin = vinp - vinn). C1 and Ci2 are crossed in the circuit, so both integrators
are non-inverting in these terms, as in the prototype. Every state carries a
seed axis, so one run simulates several seeds side by side.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from . import measure
from .transform import FULL_SCALE, PERIOD, Prototype

BOLTZMANN = 1.380649e-23
BAND = 160e3

# decimation ratios R, each with its band fs/(2R); the specification's is 64
RATIOS = (32, 64, 128, 256)
SPEC = RATIOS.index(64)
SEEDS = tuple(range(1, 9))


def prototype(x, coefficients=Prototype()):
    """The discrete-time prototype, in full-scale units.

    Returns v1, v2 (the states before each decision) and y (+-1).
    """
    x = np.asarray(x, dtype=float)
    c = coefficients
    v1 = np.zeros(len(x))
    v2 = np.zeros(len(x))
    y = np.zeros(len(x))
    state1 = state2 = 0.0
    for n, sample in enumerate(x):
        v1[n], v2[n] = state1, state2
        y[n] = 1.0 if state2 >= 0 else -1.0
        state2 = state2 + c.a2 * state1 - c.b2 * y[n]
        state1 = state1 + c.c1 * sample - c.b1 * y[n]
    return v1, v2, y


@dataclass(frozen=True)
class Parameters:
    """Block parameters at one corner. The defaults are the ideal loop."""

    # stage 1: per-side resistors, C1, differential DAC current when on
    rin: float = 40e3
    c1: float = 4.5 * PERIOD / 40e3
    idac: float = 0.8 / 20e3
    rdac_zero: float = 20e3
    ota1_gain: float = math.inf
    ota1_gbw: float = math.inf
    v1_range: float = math.inf

    # stage 2 per clock: v2 <- (1 - leak2) v2 + gain2_in v1 - gain2_dac y
    leak2: float = 0.0
    gain2_in: float = 0.5
    gain2_dac: float = 0.2
    v2_range: float = math.inf
    cs2: float = 200e-15
    cd2: float = 100e-15
    ci2: float = 400e-15
    cap_mismatch: float = 0.0     # sigma of a 100 fF unit's relative error
    ktc: bool = False

    # comparator, referred to v2
    comparator_offset: float = 0.0
    comparator_hysteresis: float = 0.0
    comparator_noise: float = 0.0

    # DAC pulse from the stage-2 sampling instant, in periods
    theta: float = 0.5
    width: float = 0.5
    jitter: float = 0.0           # rms on each pulse edge, s
    direct: float = 0.0           # direct-path feedback into v2 from y[n-1], V

    # input-referred noise density w^2 (1 + noise_corner / f)
    noise_white: float = 0.0      # V/sqrt(Hz)
    noise_corner: float = 0.0     # Hz
    temperature: float = 27.0
    period: float = PERIOD


@dataclass
class Run:
    """A row for each seed, or for each amplitude and seed."""

    y: np.ndarray          # decisions, +-1
    v1: np.ndarray         # v1 at each stage-2 sample, V
    v2: np.ndarray         # v2 before each decision, V
    v1_peak: np.ndarray    # largest |v1| between samples too, V
    v2_peak: np.ndarray


# Stage 1 as a linear system
#
#   state z = [v1, vs, c, s, u, i]
#   vin = amplitude c + u, with (c, s) a unit oscillator at the tone
#   i is the DAC current drawn from the summing nodes, held between edges
#
#   C1 d(v1 + vs)/dt = (vin - vs)/Rin - vs/Rdac - i
#   dv1/dt = wp (A1 vs - v1),  wp A1 = 2 pi GBW1
#
# With an ideal OTA vs stays 0 and C1 dv1/dt = vin/Rin - i.

def stage1_matrix(p, amplitude, frequency):
    omega = 2 * math.pi * frequency
    m = np.zeros((6, 6))
    m[2, 3] = -omega
    m[3, 2] = omega
    drive = np.zeros(6)
    drive[2] = amplitude / (p.rin * p.c1)
    drive[4] = 1 / (p.rin * p.c1)
    drive[5] = -1 / p.c1
    if math.isinf(p.ota1_gain) or math.isinf(p.ota1_gbw):
        m[0] = drive
        return m
    unity = 2 * math.pi * p.ota1_gbw
    pole = unity / p.ota1_gain
    m[0, 0] = -pole
    m[0, 1] = unity
    m[1] = drive
    m[1, 0] += pole
    m[1, 1] -= unity + (1 / p.rin + 1 / p.rdac_zero) / p.c1
    return m


@dataclass(frozen=True)
class Piece:
    """A stretch of the period between two events, as seen from the sample."""

    start: float        # nominal, s after the stage-2 sample
    edge: str           # whose jitter moves the start: "", "start", "stop" or "spill"
    level: str          # DAC current: "", "now" (y[n]) or "last" (y[n-1])


def pulse_pieces(p):
    """The period from one stage-2 sample to the next, cut at the pulse's edges."""
    on = p.theta * p.period
    off = (p.theta + p.width) * p.period
    if not 0 < on < p.period or not on < off < on + p.period:
        raise ValueError("the pulse must start within the period and last less than one")
    if off > p.period:
        pieces = [Piece(0.0, "", "last"), Piece(off - p.period, "spill", ""), Piece(on, "start", "now")]
    else:
        pieces = [Piece(0.0, "", ""), Piece(on, "start", "now"), Piece(off, "stop", "")]
    # A piece of no length counts only while its edges carry jitter.
    ends = [piece.start for piece in pieces[1:]] + [p.period]
    return [piece for piece, end in zip(pieces, ends) if end > piece.start or p.jitter > 0]


class Stage1:
    """Stage 1 across each piece of a period, as the affine map

        x <- A x + amplitude f_tone + f_held + y f_dac,   x = (v1, vs)

    taken from exp(M t) of the six-state model: f_tone is what a tone of
    unit amplitude adds, f_held what the held input adds, and f_dac what a
    decision of +1 adds through the DAC. A jittered length t + dt is
    exp(M t) exp(M dt), with exp(M dt) as its Taylor series, exact to double
    precision while |M dt| < 0.3.
    """

    ORDER = 10

    def __init__(self, p, frequency):
        self.p = p
        self.m = stage1_matrix(p, 1.0, frequency)
        self.omega = 2 * math.pi * frequency
        self.pieces = pulse_pieces(p)
        ends = [piece.start for piece in self.pieces[1:]] + [p.period]
        self.lengths = [end - piece.start for piece, end in zip(self.pieces, ends)]
        # exp(M t) M^k / k!, rows v1 and vs, one row of 12 for each k
        self.series = []
        for length in self.lengths:
            term = expm(self.m * length)[:2]
            terms = [term.ravel()]
            for order in range(1, self.ORDER + 1):
                term = term @ self.m / order
                terms.append(term.ravel())
            self.series.append(np.array(terms))

    def maps(self, first, count, edges, inputs, phase):
        """A, f_tone, f_held and f_dac of one seed for clocks first ..
        first + count - 1, as arrays (clock, piece, ...). edges holds each
        clock's start and stop jitter, inputs the held input of each clock."""
        clocks = np.arange(first, first + count)
        start, stop = edges[first:first + count, 0], edges[first:first + count, 1]
        spill = np.concatenate([edges[first - 1:first, 1] if first else [0.0],
                                edges[first:first + count - 1, 1]])
        jitter = {"": 0.0, "start": start, "stop": stop, "spill": spill}
        begins = [piece.start + jitter[piece.edge] for piece in self.pieces]
        ends = begins[1:] + [self.p.period]

        shape = (count, len(self.pieces), 2)
        a, tone, held, dac = np.empty(shape + (2,)), np.empty(shape), np.empty(shape), np.empty(shape)
        for k, (begin, end) in enumerate(zip(begins, ends)):
            stretch = np.broadcast_to(end - begin - self.lengths[k], (count,))
            powers = np.vander(stretch, self.ORDER + 1, increasing=True)
            phi = (powers @ self.series[k]).reshape(count, 2, 6)
            angle = self.omega * (clocks * self.p.period + begin) + phase
            a[:, k] = phi[:, :, :2]
            tone[:, k] = phi[:, :, 2] * np.cos(angle)[:, None] + phi[:, :, 3] * np.sin(angle)[:, None]
            held[:, k] = phi[:, :, 4] * inputs[first:first + count, None]
            dac[:, k] = phi[:, :, 5] * self.p.idac
        return a, tone, held, dac


# Random draws

@dataclass
class Draws:
    """Everything one seed draws, in the order drawn."""

    phase: float
    gain2_in: float
    gain2_dac: float
    edges: np.ndarray              # jitter of each pulse's start and stop, s
    input_noise: np.ndarray        # V, held over each clock
    comparator_noise: np.ndarray   # V, referred to v2
    ktc: np.ndarray                # V, on v2


def input_noise(rng, p, length):
    """The input noise of each clock, held over the clock.

    White samples of w^2 fs/2 are shaped to w^2 (1 + fc/f) on the record's
    own frequency grid, so the flicker below its first bin is left out.
    """
    sigma = p.noise_white * math.sqrt(0.5 / p.period)
    if sigma <= 0:
        return np.zeros(length)
    samples = rng.normal(0, sigma, length)
    if p.noise_corner <= 0:
        return samples
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(length, p.period)
    spectrum[1:] *= np.sqrt(1 + p.noise_corner / frequency[1:])
    return np.fft.irfft(spectrum, length)


def draw(seed, p, length):
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * math.pi)

    # capacitor mismatch of stage 2: per side, then the mean of the sides
    gain2_in, gain2_dac = p.gain2_in, p.gain2_dac
    if p.cap_mismatch > 0:
        def error(capacitance):
            units = capacitance / 100e-15
            return rng.normal(0, p.cap_mismatch / math.sqrt(units), 2).mean()
        ci_error = error(p.ci2)
        gain2_in *= 1 + error(p.cs2) - ci_error
        gain2_dac *= 1 + error(p.cd2) - ci_error

    # kT/C of Cs2 and Cd2, both phases, both sides, referred to v2
    ktc_sigma = 0.0
    if p.ktc:
        kelvin = p.temperature + 273.15
        ktc_sigma = math.sqrt(4 * BOLTZMANN * kelvin * (p.cs2 + p.cd2)) / p.ci2

    def normal(sigma, shape):
        return rng.normal(0, sigma, shape) if sigma > 0 else np.zeros(shape)

    edges = normal(p.jitter, (length, 2))
    noise = input_noise(rng, p, length)
    comparator = normal(p.comparator_noise, length)
    ktc = normal(ktc_sigma, length)
    return Draws(phase, gain2_in, gain2_dac, edges, noise, comparator, ktc)


# The loop

CHUNK = 1024


def simulate(p, length, amplitude=0.0, frequency=0.0, dc=0.0, phase=None, seeds=(1,)):
    """Run the modulator for `length` clocks from reset, a row for each seed.

    amplitude, dc: input in volts (differential); the tone is
    amplitude cos(2 pi frequency t + phase), with t = 0 at the first sample,
    and dc is one value or one value a clock. Each seed has its own
    generator, which draws the tone's phase (unless `phase` is given), the
    capacitor errors, the jitter and the noise, so a seed's row is the same
    whatever other seeds run beside it. With a sequence of amplitudes every
    seed runs at each, and the rows go by amplitude, then by seed.
    """
    amplitudes = np.atleast_1d(np.asarray(amplitude, dtype=float))
    draws = [draw(seed, p, length) for seed in seeds]
    stage1 = Stage1(p, frequency)
    dc = np.broadcast_to(np.asarray(dc, dtype=float), (length,))
    inputs = [dc + seed.input_noise for seed in draws]
    phases = [seed.phase if phase is None else phase for seed in draws]

    # Each lane is one amplitude with one seed. The lane axis comes last,
    # so that every clock reads contiguous rows.
    repeat = len(amplitudes)
    lanes = repeat * len(draws)
    scale = np.repeat(amplitudes, len(draws))

    def lane_array(values):
        return np.tile(np.stack(values, axis=-1), repeat)

    gain2_in = lane_array([seed.gain2_in for seed in draws])
    gain2_dac = lane_array([seed.gain2_dac for seed in draws])
    levels = [piece.level for piece in stage1.pieces]
    pieces = len(levels)

    y = np.zeros((length, lanes))
    v1_samples = np.zeros((length, lanes))
    v2_samples = np.zeros((length, lanes))
    ends = np.zeros((CHUNK, pieces, lanes))
    v1_peak = np.zeros(lanes)
    x = np.zeros((2, lanes))        # v1, vs
    v2 = np.zeros(lanes)
    last = np.zeros(lanes)
    keep2 = 1 - p.leak2
    half_hysteresis = 0.5 * p.comparator_hysteresis
    clip1, clip2 = math.isfinite(p.v1_range), math.isfinite(p.v2_range)

    for first in range(0, length, CHUNK):
        count = min(CHUNK, length - first)
        span = slice(first, first + count)
        maps = [stage1.maps(first, count, seed.edges, signal, start)
                for seed, signal, start in zip(draws, inputs, phases)]
        a, tone, held, dac = (lane_array(parts) for parts in zip(*maps))
        a0, a1 = a[:, :, :, 0].copy(), a[:, :, :, 1].copy()
        forced = scale * tone + held
        threshold = lane_array([seed.comparator_noise[span] for seed in draws]) + p.comparator_offset
        ktc = lane_array([seed.ktc[span] for seed in draws])

        for k in range(count):
            n = first + k

            # decision on v2 at the rising edge
            v2_samples[n] = v2
            compared = v2 + threshold[k]
            if half_hysteresis:
                compared += half_hysteresis * last
            now = np.where(compared >= 0, 1.0, -1.0)
            y[n] = now

            # stage 2 samples v1 at the fall of p1e and integrates in p2
            v1_samples[n] = x[0]
            v2 = keep2 * v2 + gain2_in * x[0] - gain2_dac * now + ktc[k]
            if p.direct:
                v2 -= p.direct * last
            if clip2:
                v2 = np.minimum(np.maximum(v2, -p.v2_range), p.v2_range)

            # stage 1 to the next sample, piece by piece
            for j, level in enumerate(levels):
                x = a0[k, j] * x[0] + a1[k, j] * x[1] + forced[k, j]
                if level == "now":
                    x += now * dac[k, j]
                elif level == "last":
                    x += last * dac[k, j]
                if clip1:
                    np.minimum(np.maximum(x[0], -p.v1_range, out=x[0]), p.v1_range, out=x[0])
                ends[k, j] = x[0]
            last = now

        v1_peak = np.maximum(v1_peak, np.abs(ends[:count]).max(axis=(0, 1)))
    v2_peak = np.maximum(np.abs(v2_samples[1:]).max(axis=0, initial=0.0), np.abs(v2))

    return Run(y=y.T, v1=v1_samples.T, v2=v2_samples.T, v1_peak=v1_peak, v2_peak=v2_peak)


# Figures

def bands(period=PERIOD):
    return [0.5 / (ratio * period) for ratio in RATIOS]


def coherent_frequency(target, length, period=PERIOD):
    """Nearest frequency to `target` with an odd number of cycles in the record."""
    cycles = max(1, int(round(target * length * period)))
    if cycles % 2 == 0:
        cycles += 1
    return cycles / (length * period)


def tone_frequency(length, period=PERIOD, signal_bins=4):
    """The highest tone with an odd number of cycles in the record whose
    signal bins all lie in the narrowest band."""
    last = int(min(bands(period)) * period * length)
    cycles = last - signal_bins
    if cycles % 2 == 0:
        cycles -= 1
    if cycles < signal_bins + 2:
        raise ValueError(f"a record of {length} clocks is too short for the narrowest band")
    return cycles / (length * period)


def tone_run(p, level_db, length=2 ** 16, seeds=SEEDS, frequency=None):
    """A tone at `level_db` below full scale (one level or several), by
    default just inside the narrowest band."""
    amplitude = FULL_SCALE * 10 ** (np.asarray(level_db, dtype=float) / 20)
    if frequency is None:
        frequency = tone_frequency(length, p.period)
    return simulate(p, length, amplitude=amplitude, frequency=frequency, seeds=seeds)


def tone_sndr(p, level_db, length=2 ** 16, seeds=SEEDS):
    """SNDR of each record (rows, as in the run) in each band fs/(2R)
    (columns, in the order of RATIOS), and the run."""
    run = tone_run(p, level_db, length, seeds)
    fs, edges = 1 / p.period, bands(p.period)
    return np.array([measure.sndr_in_bands_db(bits, fs, edges) for bits in run.y]), run


def tone_power(bits, frequency, period, bins=4):
    """Power of the output bitstream around one frequency, Blackman-Harris."""
    samples = measure.record(bits)
    length = samples.size
    window = measure.blackmanharris(length, sym=False)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    centre = int(round(frequency * length * period))
    return float(spectrum[centre - bins:centre + bins + 1].sum())


def alias_rejection(p, level_db=-6, length=2 ** 14, offset=100e3, seeds=SEEDS):
    """Output at `offset` for a tone at fs - offset, against a tone at
    offset, for each seed. A seed draws the same errors for both tones."""
    amplitude = FULL_SCALE * 10 ** (level_db / 20)
    near = coherent_frequency(offset, length, p.period)
    far = 1 / p.period - near
    wanted = simulate(p, length, amplitude=amplitude, frequency=near, seeds=seeds)
    alias = simulate(p, length, amplitude=amplitude, frequency=far, seeds=seeds)
    return np.array([10 * math.log10(tone_power(good, near, p.period) / tone_power(bad, near, p.period))
                     for good, bad in zip(wanted.y, alias.y)])


def dc_mean(p, level, seeds=SEEDS, settle=16, window=128):
    """The dc bench's case for each seed: reset, then a DC input of `level`
    full scale."""
    run = simulate(p, settle + window, dc=level * FULL_SCALE, seeds=seeds)
    return np.array([measure.triangular_mean((bits + 1) / 2, settle, window) for bits in run.y])


def overload_recovery(p, level=1.5, clocks=256, seeds=SEEDS):
    """For each seed, the clocks after a DC overload of `level` full scale
    ends until v1 and v2 are back inside the seed's span for a -6 dBFS tone,
    and stay there; None where they are still outside it in the last
    quarter of the run."""
    reference = tone_run(p, -6, length=2 ** 12, seeds=seeds,
                         frequency=coherent_frequency(40e3, 2 ** 12, p.period))
    dc = np.zeros(2 * clocks)
    dc[:clocks] = level * FULL_SCALE
    run = simulate(p, 2 * clocks, dc=dc, seeds=seeds)
    result = []
    for v1, v2, v1_span, v2_span in zip(run.v1, run.v2, reference.v1_peak, reference.v2_peak):
        outside = (np.abs(v1[clocks:]) > v1_span) | (np.abs(v2[clocks:]) > v2_span)
        if outside[-clocks // 4:].any():
            result.append(None)
            continue
        late = np.nonzero(outside)[0]
        result.append(int(late[-1] + 1) if late.size else 0)
    return result


# Parameters from the block runs

MEASURED = ("rin", "c1", "idac", "rdac_zero", "ota1_gain", "ota1_gbw", "v1_range",
            "leak2", "gain2_in", "gain2_dac", "v2_range",
            "comparator_offset", "comparator_hysteresis",
            "t_sample", "t_start", "t_end", "noise_white", "noise_corner")
POSITIVE = {"rin", "c1", "idac", "rdac_zero", "ota1_gain", "ota1_gbw", "v1_range",
            "gain2_in", "gain2_dac", "v2_range", "t_sample", "t_start", "t_end", "noise_white"}
NOT_NEGATIVE = {"noise_corner"}

# Assumed, not measured: ngspice's devices are silent in a transient, so the
# comparator's noise has no run of its own. The loop shapes it like the
# quantization error, so it is far below the band's noise either way.
COMPARATOR_NOISE = 0.5e-3
JITTER = 10e-12


def read_parameters(path):
    """'name = value' lines of the block runs, every name of MEASURED once."""
    try:
        text = open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = measure.FIGURE_LINE.match(line)
        if not match:
            raise measure.MeasureError(f"{path}:{number}: garbled line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise measure.MeasureError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in MEASURED if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: missing {', '.join(missing)}")
    for name in MEASURED:
        value = values[name]
        if (not math.isfinite(value) or (name in POSITIVE and value <= 0)
                or (name in NOT_NEGATIVE and value < 0)):
            raise measure.MeasureError(f"{path}: {name} = {value} is out of range")
    return values


def corner_parameters(values, temperature, cap_mismatch):
    """Model parameters from the measured values at one corner."""
    theta = (values["t_start"] - values["t_sample"]) / PERIOD
    width = (values["t_end"] - values["t_start"]) / PERIOD
    if not 0 < theta < 1 or not 0 < width < 1:
        raise measure.MeasureError(f"pulse timing out of range: theta {theta}, width {width}")
    names = set(MEASURED) - {"t_sample", "t_start", "t_end"}
    return Parameters(**{name: values[name] for name in names},
                      theta=theta, width=width, jitter=JITTER, ktc=True,
                      cap_mismatch=cap_mismatch, comparator_noise=COMPARATOR_NOISE,
                      temperature=temperature)


LEVELS_DB = (-40, -30, -20, -12, -9, -6, -5, -4, -3, -2, -1, 0)


def spread(values):
    """Standard deviation over seeds."""
    return float(np.std(values, ddof=1))


def figures(p, seeds=SEEDS, length=2 ** 16):
    """The model bench's figures at one corner.

    SNDR figures are means over the seeds, each with its standard deviation,
    and every case runs on the same seeds. Returns the figures and the sweep
    over level as {level: SNDR array (seed, band)}.
    """
    if len(seeds) < 2:
        raise ValueError("the figures need at least two seeds")
    result = {}

    # every level with every seed, in one run
    sndr, run = tone_sndr(p, LEVELS_DB, length=length, seeds=seeds)
    shape = (len(LEVELS_DB), len(seeds))
    sndr = sndr.reshape(shape + (len(RATIOS),))
    v1_peak, v2_peak = run.v1_peak.reshape(shape), run.v2_peak.reshape(shape)
    del run
    sweep = dict(zip(LEVELS_DB, sndr))
    stable = {level: bool(np.all(v1_peak[k] < p.v1_range) and np.all(v2_peak[k] < p.v2_range))
              for k, level in enumerate(LEVELS_DB)}
    loud = LEVELS_DB.index(-6)
    result["sndr_db"] = float(sweep[-6][:, SPEC].mean())
    result["sndr_std_db"] = spread(sweep[-6][:, SPEC])
    result["v1_peak_v"] = float(v1_peak[loud].max())
    result["v2_peak_v"] = float(v2_peak[loud].max())

    curve = {level: values.mean(axis=0) for level, values in sweep.items()}
    for column, ratio in enumerate(RATIOS):
        result[f"sndr_osr{ratio}_db"] = float(curve[-6][column])
        result[f"sndr_osr{ratio}_std_db"] = spread(sweep[-6][:, column])
        peak = max(curve, key=lambda level: curve[level][column])
        result[f"peak_sndr_osr{ratio}_db"] = float(curve[peak][column])
        result[f"peak_sndr_osr{ratio}_std_db"] = spread(sweep[peak][:, column])
    result["peak_sndr_db"] = result[f"peak_sndr_osr{RATIOS[SPEC]}_db"]
    result["peak_sndr_std_db"] = result[f"peak_sndr_osr{RATIOS[SPEC]}_std_db"]

    nominal = tone_sndr(replace(p, theta=0.5), -6, length=length, seeds=seeds)[0][:, SPEC]
    moved = [tone_sndr(replace(p, theta=theta), -6, length=length, seeds=seeds)[0][:, SPEC]
             for theta in (0.45, 0.55)]
    worse = min(moved, key=np.mean)
    result["theta_drop_db"] = float(nominal.mean() - worse.mean())
    result["theta_drop_std_db"] = spread(nominal - worse)

    rejection = alias_rejection(p, seeds=seeds)
    result["alias_rejection_db"] = float(rejection.mean())
    result["alias_rejection_std_db"] = spread(rejection)

    # A loop that is unstable at every level, or never recovers, gets no
    # figure for it; no row judges either.
    usable = [level for level in LEVELS_DB
              if curve[level][SPEC] > result["peak_sndr_db"] - 10 and stable[level]]
    if usable:
        result["largest_stable_dbfs"] = max(usable)
    recovery = overload_recovery(p, seeds=seeds)
    if None not in recovery:
        result["recovery_clocks"] = max(recovery)

    for name, level in (("dc_mean_pos", 0.4), ("dc_mean_neg", -0.4)):
        means = dc_mean(p, level, seeds=seeds)
        result[name] = float(means.mean())
        result[f"{name}_std"] = spread(means)
    return result, sweep
