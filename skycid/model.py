"""Behavioural model of the SKYCID modulator.

Every voltage is differential (v1 = o1p - o1n, v2 = o2p - o2n, vs = s1p - s1n,
vin = vinp - vinn). C1 and Ci2 are crossed in the circuit, so both integrators
are non-inverting in these terms, as in the prototype.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from . import measure
from .transform import FULL_SCALE, PERIOD, Prototype

BOLTZMANN = 1.380649e-23
BAND = 160e3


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

    noise_density: float = 0.0    # input-referred white noise, V/sqrt(Hz)
    temperature: float = 27.0
    period: float = PERIOD


@dataclass
class Run:
    y: np.ndarray          # decisions, +-1
    v1: np.ndarray         # v1 at each stage-2 sample, V
    v2: np.ndarray         # v2 before each decision, V
    v1_peak: float         # largest |v1| between samples too, V
    v2_peak: float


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


class Propagator:
    """exp(M t) for a nominal length t plus a small jitter.

    Nominal lengths are few and exact. The jitter is rounded to 0.1 ps
    (0.03 ps rms against 10 ps) and taken as a Taylor series, exact to
    double precision while |M jitter| < 0.3.
    """

    def __init__(self, m, resolution=1e-13):
        self.m = m
        self.resolution = resolution
        self.nominal = {}
        self.jitter = {}

    def __call__(self, length, jitter=0.0):
        if length not in self.nominal:
            self.nominal[length] = expm(self.m * length)
        key = int(round(jitter / self.resolution))
        if key == 0:
            return self.nominal[length]
        if key not in self.jitter:
            term = total = np.eye(len(self.m))
            for order in range(1, 11):
                term = term @ self.m * (key * self.resolution / order)
                total = total + term
            self.jitter[key] = total
        return self.nominal[length] @ self.jitter[key]


def simulate(p, length, amplitude=0.0, frequency=0.0, dc=0.0, phase=0.0,
             seed=1):
    """Run the modulator for `length` clocks from reset.

    amplitude, dc: input in volts (differential); the tone is
    amplitude cos(2 pi frequency t + phase), with t = 0 at the first sample,
    and dc is one value or one value a clock.
    """
    rng = np.random.default_rng(seed)
    period = p.period
    m = stage1_matrix(p, amplitude, frequency)
    step = Propagator(m)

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

    noise_sigma = p.noise_density * math.sqrt(0.5 / period)
    edges = rng.normal(0, p.jitter, (length, 2)) if p.jitter > 0 else np.zeros((length, 2))
    input_noise = rng.normal(0, noise_sigma, length) if noise_sigma > 0 else np.zeros(length)
    comparator_noise = (rng.normal(0, p.comparator_noise, length)
                        if p.comparator_noise > 0 else np.zeros(length))
    ktc_noise = rng.normal(0, ktc_sigma, length) if ktc_sigma > 0 else np.zeros(length)

    dc = np.broadcast_to(np.asarray(dc, dtype=float), (length,))
    z = np.zeros(6)
    z[2], z[3] = math.cos(phase), math.sin(phase)
    v2 = 0.0
    last = 0.0
    y = np.zeros(length)
    v1_samples = np.zeros(length)
    v2_samples = np.zeros(length)
    v1_peak = v2_peak = 0.0
    on = p.theta * period
    off = (p.theta + p.width) * period
    if not 0 < on < period or not on < off < on + period:
        raise ValueError("the pulse must start within the period and last less than one")
    spill = off - period
    spill_jitter, spill_level = 0.0, 0.0

    for n in range(length):
        # decision on v2 at the rising edge
        v2_samples[n] = v2
        y[n] = 1.0 if v2 + p.comparator_offset + 0.5 * p.comparator_hysteresis * last \
            + comparator_noise[n] >= 0 else -1.0

        # stage 2 samples v1 at the fall of p1e and integrates in p2
        v1 = z[0]
        v1_samples[n] = v1
        v2 = (1 - p.leak2) * v2 + gain2_in * v1 - gain2_dac * y[n] - p.direct * last \
            + ktc_noise[n]
        v2 = min(max(v2, -p.v2_range), p.v2_range)
        v2_peak = max(v2_peak, abs(v2))

        # stage 1 to the next sample: the end of the last pulse where it
        # spills past this sample, then this decision's RZ pulse. Pieces are
        # nominal lengths and their jitter.
        start, stop = edges[n]
        level = y[n] * p.idac
        pieces = []
        if spill > 0:
            pieces.append((spill, spill_jitter, spill_level))
            pieces.append((on - spill, start - spill_jitter, 0.0))
        else:
            pieces.append((on, start, 0.0))
        if off <= period:
            pieces += [(off - on, stop - start, level), (period - off, -stop, 0.0)]
        else:
            pieces.append((period - on, -start, level))
        spill_jitter, spill_level = stop, level
        z[4] = dc[n] + input_noise[n]
        # A jittered edge past the sample is taken back from this period
        # rather than carried into the next: a few ps of a 24 ns pulse.
        for piece, jitter, current in pieces:
            if piece <= 0 and jitter == 0:
                continue
            z[5] = current
            z = step(piece, jitter) @ z
            if abs(z[0]) > p.v1_range:
                z[0] = math.copysign(p.v1_range, z[0])
            v1_peak = max(v1_peak, abs(z[0]))
        last = y[n]

    return Run(y=y, v1=v1_samples, v2=v2_samples, v1_peak=v1_peak, v2_peak=v2_peak)


# Figures

def coherent_frequency(target, length, period=PERIOD):
    """Nearest frequency to `target` with an odd number of cycles in the record."""
    cycles = max(1, int(round(target * length * period)))
    if cycles % 2 == 0:
        cycles += 1
    return cycles / (length * period)


def tone_sndr(p, level_db, length=2 ** 16, frequency=40e3, seed=1):
    """SNDR in the band for a tone at `level_db` below full scale."""
    amplitude = FULL_SCALE * 10 ** (level_db / 20)
    tone = coherent_frequency(frequency, length, p.period)
    run = simulate(p, length, amplitude=amplitude, frequency=tone, seed=seed)
    return measure.sndr_db(run.y, 1 / p.period, BAND), run


def tone_power(bits, frequency, period, bins=4):
    """Power of the output bitstream around one frequency, Blackman-Harris."""
    samples = measure.record(bits)
    length = samples.size
    window = measure.blackmanharris(length, sym=False)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    centre = int(round(frequency * length * period))
    return float(spectrum[centre - bins:centre + bins + 1].sum())


def alias_rejection(p, level_db=-6, length=2 ** 14, offset=100e3, seed=1):
    """Output at `offset` for a tone at fs - offset, against a tone at offset."""
    amplitude = FULL_SCALE * 10 ** (level_db / 20)
    near = coherent_frequency(offset, length, p.period)
    far = 1 / p.period - near
    wanted = simulate(p, length, amplitude=amplitude, frequency=near, seed=seed)
    alias = simulate(p, length, amplitude=amplitude, frequency=far, seed=seed)
    return 10 * math.log10(tone_power(wanted.y, near, p.period)
                           / tone_power(alias.y, near, p.period))


def dc_mean(p, level, seed=1, settle=16, window=128):
    """The dc bench's case: reset, then a DC input of `level` full scale."""
    run = simulate(p, settle + window, dc=level * FULL_SCALE, seed=seed)
    return measure.triangular_mean((run.y + 1) / 2, settle, window)


def overload_recovery(p, level=1.5, clocks=256, seed=1):
    """Clocks after a DC overload of `level` full scale ends until v1 and v2
    are back inside their span for a -6 dBFS tone, and stay there; None if
    they are still outside it in the last quarter of the run."""
    _, reference = tone_sndr(p, -6, length=2 ** 12, seed=seed)
    dc = np.zeros(2 * clocks)
    dc[:clocks] = level * FULL_SCALE
    run = simulate(p, 2 * clocks, dc=dc, seed=seed)
    outside = (np.abs(run.v1[clocks:]) > reference.v1_peak) \
        | (np.abs(run.v2[clocks:]) > reference.v2_peak)
    if outside[-clocks // 4:].any():
        return None
    late = np.nonzero(outside)[0]
    return int(late[-1] + 1) if late.size else 0


# Parameters from the block runs

MEASURED = ("rin", "c1", "idac", "rdac_zero", "ota1_gain", "ota1_gbw", "v1_range",
            "leak2", "gain2_in", "gain2_dac", "v2_range",
            "comparator_offset", "comparator_hysteresis",
            "t_sample", "t_start", "t_end", "noise_density")
POSITIVE = {"rin", "c1", "idac", "rdac_zero", "ota1_gain", "ota1_gbw", "v1_range",
            "gain2_in", "gain2_dac", "v2_range", "t_sample", "t_start", "t_end"}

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
        if not math.isfinite(value) or (name in POSITIVE and value <= 0):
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


def figures(p, seed=1, length=2 ** 16):
    """The model bench's figures at one corner."""
    result = {}
    sndr, run = tone_sndr(p, -6, length=length, seed=seed)
    result["sndr_db"] = sndr
    result["v1_peak_v"] = run.v1_peak
    result["v2_peak_v"] = run.v2_peak

    nominal = tone_sndr(replace(p, theta=0.5), -6, length=length, seed=seed)[0]
    moved = [tone_sndr(replace(p, theta=theta), -6, length=length, seed=seed)[0]
             for theta in (0.45, 0.55)]
    result["theta_drop_db"] = nominal - min(moved)

    result["alias_rejection_db"] = alias_rejection(p, seed=seed)

    sweep = [(level, tone_sndr(p, level, length=length, seed=seed)) for level in LEVELS_DB]
    result["peak_sndr_db"] = max(sndr for _, (sndr, _) in sweep)
    stable = [level for level, (sndr, run) in sweep
              if sndr > result["peak_sndr_db"] - 10
              and run.v1_peak < p.v1_range and run.v2_peak < p.v2_range]
    # A loop that is unstable at every level, or never recovers, gets no
    # figure for it; no row judges either.
    if stable:
        result["largest_stable_dbfs"] = max(stable)
    recovery = overload_recovery(p, seed=seed)
    if recovery is not None:
        result["recovery_clocks"] = recovery

    result["dc_mean_pos"] = dc_mean(p, 0.4, seed=seed)
    result["dc_mean_neg"] = dc_mean(p, -0.4, seed=seed)
    return result, sweep
