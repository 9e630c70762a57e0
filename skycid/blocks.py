"""Block parameters of the loop model, from short ngspice runs at the signoff corner."""

import math
import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from .measure import FIGURE_LINE, MeasureError, read_wrdata, unity_gain_frequency
from .transform import PERIOD

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"

CLOCK_DELAY = 20e-9
EDGE = 200e-12
BAND_LOW = 10.0
# upper edges of the noise integrals, fs/(2R) for R = 64, 128 and 256
NOISE_BANDS = {"noise_rms_160k": 160e3, "noise_rms_80k": 80e3, "noise_rms_40k": 40e3}
TIMEOUT = 900

# The kit's ngspice init, as signoff writes it for its own decks.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run. A gmin or source stepping method
# that fails hands over to the next one, so only the last word counts.
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|\berror:|timestep too small|simulation\(s\) aborted"
    r"|(?<!stepping )\bfailed\b|singular matrix|no such vector|can't evaluate|cannot open",
    re.IGNORECASE)

TOKEN = re.compile(r"@([A-Z0-9_]+)@")


class RunError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


# Decks

def render(text, values):
    """Fill @NAME@ tokens. Every token must have a value and every value a token."""
    names = set(TOKEN.findall(text))
    missing = names - set(values)
    if missing:
        raise RunError(f"no value for {', '.join(sorted(missing))}")
    unused = set(values) - names
    if unused:
        raise RunError(f"deck has no token for {', '.join(sorted(unused))}")
    return TOKEN.sub(lambda match: str(values[match.group(1)]), text)


def seconds(value):
    return f"{value:.9e}"


def edge(k):
    """Start of bench clock edge k (its rise takes EDGE)."""
    return CLOCK_DELAY + k * PERIOD


def pwl_source(name, positive, negative, points):
    """A PWL voltage source, `points` as (time, text) with text a number or
    a brace expression, folded onto continuation lines."""
    words = [f"{seconds(t)} {v}" for t, v in points]
    lines = [f"{name} {positive} {negative} pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def steps(levels, times, start_level):
    """PWL points of a staircase that moves to levels[k] over EDGE from
    times[k]. Moves before time 0 set the starting level."""
    first, points = start_level, []
    for when, level in zip(times, levels):
        if when <= 0:
            first = level
        elif level != (points[-1][1] if points else first):
            points += [(when, points[-1][1] if points else first), (when + EDGE, level)]
    return [(0.0, first)] + points


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    cpu: float
    wall: float


def run_deck(name, folder, header, netlist, values=None, text=None):
    """Run benches/model/NAME.sp (or `text`) with ngspice -b in folder/NAME,
    after the signoff header and netlist, which set the corner's models,
    temperature and parameters and supply the cells (int1 extracted)."""
    template = text if text is not None else (DECKS / f"{name}.sp").read_text()
    body = render(template, values or {})
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    for stale in where.glob("*.dat"):
        stale.unlink()
    (where / ".spiceinit").write_text(SPICEINIT)
    deck = where / f"{name}.sp"
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    deck.write_text(f"SKYCID model {name}\n.include {header}\n.include {netlist}\n\n{body}\n.end\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: ngspice ran past {TIMEOUT} s") from error
    except OSError as error:
        raise RunError(f"{name}: cannot start ngspice: {error}") from error
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)

    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {done.returncode}, see {where / name}.log")
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise RunError(f"{name}: {bad[0]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(name, where, log, cpu, wall)


# Parsers

def read_prints(log, names):
    """Values of `name = number` lines. Each name must appear exactly once
    and be finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"log lacks {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return found


def read_trace(path, names):
    """A transient or sweep written by wrdata, as (scale, {name: values})."""
    scale, columns = read_wrdata(path, len(names), complex_values=False)
    if scale.size < 2:
        raise MeasureError(f"{path} holds too few points")
    return scale, dict(zip(names, columns))


def crossings(time, trace, level, falling):
    """Times where a trace passes `level` in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(trace, dtype=float) > level
    k = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    t0, t1 = time[k], time[k + 1]
    v0, v1 = trace[k], trace[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(events, start, stop):
    """The one event in [start, stop)."""
    inside = events[(events >= start) & (events < stop)]
    if inside.size != 1:
        raise MeasureError(f"expected one edge in [{start:.4e}, {stop:.4e}), found {inside.size}")
    return float(inside[0])


def logic(values, vdd):
    """+1 or -1 for clean logic levels, raising on anything between."""
    values = np.asarray(values, dtype=float)
    high, low = values > 0.9 * vdd, values < 0.1 * vdd
    if not np.all(high | low):
        raise MeasureError("a logic level sits between the rails")
    return np.where(high, 1.0, -1.0)


# Stage 1 passives

PASSIVES = ("vinp", "vinn", "s1p", "s1n", "i_rin_p", "i_rin_n", "i_on_p", "i_on_n",
            "zero_s1p", "zero_s1n", "i_zero_p", "i_zero_n",
            "c1_frequency", "c1_admittance_real", "c1_admittance_imag")


def passives(values):
    """Rin, the DAC's on current and zero-state resistance, and C1.

    The ammeters from s1 to vcm carry the current that the block drives out
    of its summing node, so the DAC draws the negative of it. idac is the
    current drawn from s1p less that from s1n, 0.8 V / Rdac ideally.
    """
    v = values
    rin = (v["vinp"] - v["vinn"] - v["s1p"] + v["s1n"]) / (v["i_rin_p"] - v["i_rin_n"])
    idac = v["i_on_n"] - v["i_on_p"]
    rdac_zero = (v["zero_s1p"] - v["zero_s1n"]) / (v["i_zero_n"] - v["i_zero_p"])
    if v["c1_frequency"] <= 0:
        raise MeasureError("C1 frequency is not positive")
    c1 = v["c1_admittance_imag"] / (2 * math.pi * v["c1_frequency"])
    result = {"rin": rin, "c1": c1, "idac": idac, "rdac_zero": rdac_zero}
    for name, value in result.items():
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} is not a positive number")
    return result


# OTA1

def ota1_gain(frequency, vo, va):
    """Low-frequency gain and unity crossing of v(o1)/v(a1).

    The sweep's first point must sit on the flat part, in phase: an inverted
    or still rising response is refused.
    """
    gain = np.asarray(vo) / np.asarray(va)
    if abs(np.degrees(np.angle(gain[0]))) > 5:
        raise MeasureError(f"v(o1)/v(a1) has {np.degrees(np.angle(gain[0])):.1f} deg at the first point")
    return {"ota1_gain": float(abs(gain[0])), "ota1_gbw": unity_gain_frequency(frequency, gain)}


def incremental_gain(vd, v1, grid):
    """dv1/dvd on one monotonic stretch of the ramp, resampled onto steps of
    `grid` in vd, at the midpoints in v1."""
    order = np.argsort(vd)
    vd, v1 = vd[order], v1[order]
    points = np.arange(vd[0], vd[-1], grid)
    if points.size < 3:
        raise MeasureError("ramp stretch is too short")
    resampled = np.interp(points, vd, v1)
    return 0.5 * (resampled[1:] + resampled[:-1]), np.diff(resampled) / grid


def half_gain_points(middle, gain, small_signal):
    """v1 where the gain first falls to half of `small_signal`, above and
    below zero; None where the stretch does not reach it."""
    found = []
    for sign in (1, -1):
        side = sign * middle > 0
        m, g = sign * middle[side], gain[side]
        order = np.argsort(m)
        m, g = m[order], g[order]
        low = np.nonzero(g < small_signal / 2)[0]
        if low.size == 0 or low[0] == 0:
            found.append(None)
            continue
        k = low[0]
        share = (g[k - 1] - small_signal / 2) / (g[k - 1] - g[k])
        found.append(sign * (m[k - 1] + share * (m[k] - m[k - 1])))
    return found


def ota1_range(time, vd, v1, grid=20e-6):
    """v1_range from a ramp of the gate difference up and down.

    Each monotonic stretch gives the gain against v1. The small-signal gain
    is read within 0.1 V of zero, and the half-gain points of the rising and
    falling stretches are averaged on each side, since the OTA's lag shifts
    them oppositely. The smaller side is the range.
    """
    time, vd, v1 = (np.asarray(x, dtype=float) for x in (time, vd, v1))
    # drop repeated time points
    fresh = np.concatenate([[True], np.diff(time) > 0])
    time, vd, v1 = time[fresh], vd[fresh], v1[fresh]
    slope = np.sign(np.gradient(vd, time))
    stretches, start = [], 0
    for k in range(1, len(slope) + 1):
        if k == len(slope) or slope[k] != slope[start]:
            if slope[start] != 0 and k - start > 10:
                stretches.append((int(slope[start]), incremental_gain(vd[start:k], v1[start:k], grid)))
            start = k
    near = np.concatenate([g[np.abs(m) < 0.1] for _, (m, g) in stretches]) if stretches else []
    if len(near) < 3:
        raise MeasureError("the ramp never passes near v1 = 0")
    small_signal = float(np.median(near))
    if small_signal <= 0:
        raise MeasureError("OTA1 gain is not positive")

    sides = {1: {1: [], -1: []}, -1: {1: [], -1: []}}
    for direction, (middle, gain) in stretches:
        for side, point in zip((1, -1), half_gain_points(middle, gain, small_signal)):
            if point is not None:
                sides[side][direction].append(point)
    limits = []
    for side in (1, -1):
        if not sides[side][1] or not sides[side][-1]:
            raise MeasureError("the ramp does not reach half gain on both sides in both directions")
        limits.append(abs(0.5 * (np.mean(sides[side][1]) + np.mean(sides[side][-1]))))
    return {"v1_range": float(min(limits))}


def ota1_ramp(amplitude=3e-3, rate=1.0):
    """PWL of the gate ramp: 0, up to +amplitude, down to -amplitude, back
    to 0, at `rate` V/s, and the run's step and stop time."""
    leg = amplitude / rate
    settle = 20e-6
    corners = [(settle, 0.0), (settle + leg, amplitude), (settle + 3 * leg, -amplitude),
               (settle + 4 * leg, 0.0)]
    text = " ".join(f"{seconds(t)} {v:.6e}" for t, v in corners)
    return {"RAMP_PWL": text, "STEP": seconds(2e-3 * leg), "STOP": seconds(corners[-1][0])}


# Stage 2

@dataclass(frozen=True)
class Stage2Plan:
    """Bench sequence of the stage-2 run, an entry for every clock edge from 0.

    v1[k] is held through the sample at edge k and y[k] through p2 of edge
    k. int2 is in reset through the clocks where `reset` is set.
    """
    v1: np.ndarray
    y: np.ndarray
    reset: np.ndarray
    fit: range          # edges whose step is fitted
    up: range           # v2 ramps up
    down: range         # v2 ramps down from zero


def stage2_plan(settle=4, fit=20, clocks=20, seed=5):
    """Random v1 against alternating decisions for the fit, then v2 ramped
    up, int2 reset for two clocks, and v2 ramped down.

    Alternating decisions keep the DAC's share of v2 within one step
    whatever its gain, and v1 turns back whenever its own share strays past
    0.2 V, so v2 stays in range and the fit can tell the DAC from the leak.
    In the ramps the DAC alone drives v2, so a ramp keeps its direction and
    reaches the rail in 20 clocks with anything from half to twice the
    nominal DAC gain.
    """
    rng = np.random.default_rng(seed)
    v1 = [0.0] * settle
    y = [-1.0] * settle
    share = 0.0
    for k in range(fit):
        step = rng.uniform(-0.25, 0.25)
        if abs(share + 0.5 * step) > 0.2:
            step = -step
        v1.append(step)
        y.append(1.0 if k % 2 else -1.0)
        share += 0.5 * step
    v1 += [0.0] * (2 * clocks + 2)
    y += [-1.0] * clocks + [-1.0, -1.0] + [1.0] * clocks
    reset = np.zeros(len(v1), dtype=bool)
    reset[:settle] = True
    middle = settle + fit + clocks
    reset[middle:middle + 2] = True
    return Stage2Plan(v1=np.array(v1), y=np.array(y), reset=reset,
                      fit=range(settle + 2, settle + fit),
                      up=range(settle + fit, middle),
                      down=range(middle + 2, middle + 2 + clocks))


def reset_points(reset):
    """PWL of int2's reset, which changes in p1 before the first edge of a
    change, clear of the last p2 and of the next sample."""
    points, level = [(0.0, "{vdd}" if reset[0] else "0")], reset[0]
    for k in range(1, len(reset)):
        if reset[k] != level:
            when = edge(k) - PERIOD / 4
            points += [(when, "{vdd}" if level else "0"), (when + EDGE, "{vdd}" if reset[k] else "0")]
            level = reset[k]
    return points


def stage2_deck_values(plan):
    edges = np.arange(len(plan.v1))
    # v1 moves in p2 of the clock before, y in p1 before its edge
    v1_times = [edge(k - 1) + PERIOD / 4 for k in edges]
    y_times = [edge(k) - PERIOD / 4 for k in edges]
    high = ["{vdd}" if y > 0 else "0" for y in plan.y]
    low = ["0" if y > 0 else "{vdd}" for y in plan.y]
    sources = [
        "vo1cm o1cm 0 {vcm}",
        pwl_source("vo1p", "o1ps", "o1cm", steps([f"{0.5 * v:.6e}" for v in plan.v1], v1_times, "0")),
        "ro1p o1ps o1p 50",
        pwl_source("vo1n", "o1ns", "o1cm", steps([f"{-0.5 * v:.6e}" for v in plan.v1], v1_times, "0")),
        "ro1n o1ns o1n 50",
        pwl_source("vdec", "decs", "0", steps(high, y_times, high[0])),
        "rdec decs dec 50",
        pwl_source("vdecb", "decbs", "0", steps(low, y_times, low[0])),
        "rdecb decbs decb 50",
        pwl_source("vrst", "rsts", "0", reset_points(plan.reset)),
        "rrst rsts rst 50",
    ]
    return {"CLOCK_DELAY": seconds(CLOCK_DELAY), "CLOCK_HIGH": seconds(PERIOD / 2 - EDGE),
            "PERIOD": seconds(PERIOD), "STIMULUS": "\n".join(sources),
            "STOP": seconds(edge(len(plan.v1)) + 1e-9)}


def stage2_samples(time, trace, plan, vdd):
    """v1 at the fall of p1e, v2 at the fall of p2e and the decision in p2,
    for every edge of the plan."""
    p1e = crossings(time, trace["p1e"], vdd / 2, falling=True)
    p2e = crossings(time, trace["p2e"], vdd / 2, falling=True)
    edges = np.arange(len(plan.v1))
    sampled = np.array([first_after(p1e, edge(k), edge(k) + PERIOD / 2) for k in edges])
    settled = np.array([first_after(p2e, edge(k) + PERIOD / 2, edge(k + 1)) for k in edges])
    v1 = np.interp(sampled, time, trace["v1"])
    v2 = np.interp(settled, time, trace["v2"])
    y = logic(np.interp(settled, time, trace["dec"]), vdd)
    return v1, v2, y


def stage2_fit(v1, v2, y, rows, leak=None):
    """Least squares of v2[k] = (1 - leak2) v2[k-1] + gain2_in v1[k]
    - gain2_dac y[k] + offset2 over the edges `rows`, with leak2 fitted too
    unless it is given."""
    rows = np.asarray(rows)
    if rows.size < 8 or rows.min() < 1:
        raise MeasureError("too few clocks to fit stage 2")
    columns = [v1[rows], -y[rows], np.ones(rows.size)]
    target = v2[rows].copy()
    if leak is None:
        columns.insert(0, v2[rows - 1])
    else:
        target -= (1 - leak) * v2[rows - 1]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = target - basis @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > 2e-3:
        raise MeasureError(f"stage-2 fit leaves {rms * 1e3:.2f} mV rms")
    solution = [float(x) for x in solution]
    keep = solution.pop(0) if leak is None else 1 - leak
    gain_in, gain_dac, offset = solution
    return {"leak2": 1 - keep, "gain2_in": gain_in, "gain2_dac": gain_dac, "offset2": offset,
            "residual2": rms}


def decay_plan(settle=4, clocks=64, preset=0.4):
    """int2 reset, one clock of v1 = preset, which leaves v2 near 0.2 V, then
    `clocks` clocks of v1 = 0. The decisions stay at -1 for the deck's
    sources, but the decay run has no DAC."""
    v1 = np.array([0.0] * settle + [preset] + [0.0] * clocks)
    reset = np.zeros(v1.size, dtype=bool)
    reset[:settle] = True
    return Stage2Plan(v1=v1, y=np.full(v1.size, -1.0), reset=reset,
                      fit=range(settle + 1, v1.size), up=range(0), down=range(0))


def decay_fit(v2, rows):
    """Leak per clock from successive samples of a free decay: the least
    squares of v2[k] = (1 - leak2) v2[k-1] + offset over the edges `rows`.
    The offset takes the charge that the switches inject each clock."""
    rows = np.asarray(rows)
    if rows.size < 16 or rows.min() < 1:
        raise MeasureError("too few clocks to fit the decay")
    before, after = v2[rows - 1], v2[rows]
    if abs(before[0]) < 0.05:
        raise MeasureError("the decay starts too close to zero")
    basis = np.column_stack([before, np.ones(rows.size)])
    (keep, offset), *_ = np.linalg.lstsq(basis, after, rcond=None)
    rms = float(np.sqrt(np.mean((after - basis @ (keep, offset)) ** 2)))
    if rms > 0.5e-3:
        raise MeasureError(f"the decay fit leaves {rms * 1e3:.2f} mV rms")
    return {"leak2": float(1 - keep), "decay_offset2": float(offset), "decay_start": float(before[0]),
            "decay_residual2": rms}


def step_half_point(v1, v2, y, rows, fitted, sign):
    """v2 where a ramp's step first falls to half of what the fitted linear
    stage gives, each step placed at its midpoint. `sign` is the ramp's
    direction, and the search runs outward from zero that way."""
    rows = np.asarray(rows)
    before = v2[rows - 1]
    expected = (-fitted["leak2"] * before + fitted["gain2_in"] * v1[rows]
                - fitted["gain2_dac"] * y[rows] + fitted["offset2"])
    if np.any(sign * expected <= 0):
        raise MeasureError("the ramp's fitted step points the wrong way")
    share = (v2[rows] - before) / expected
    middle = 0.5 * (v2[rows] + before)
    outward = np.nonzero((sign * middle > 0) & (share < 0.5))[0]
    if outward.size == 0 or outward[0] == 0 or sign * middle[outward[0] - 1] <= 0:
        raise MeasureError("the ramp never halves its step")
    k = outward[0]
    part = (share[k - 1] - 0.5) / (share[k - 1] - share[k])
    return float(middle[k - 1] + part * (middle[k] - middle[k - 1]))


def decay(time, trace, plan, vdd):
    _, v2, _ = stage2_samples(time, trace, plan, vdd)
    return decay_fit(v2, list(plan.fit))


def stage2(time, trace, plan, vdd, leak=None):
    v1, v2, y = stage2_samples(time, trace, plan, vdd)
    if not np.array_equal(y, plan.y):
        raise MeasureError("decisions in p2 differ from the plan")
    result = stage2_fit(v1, v2, y, list(plan.fit), leak)
    if leak is not None:
        # the clocked run's own leak, for comparison only
        result["leak2_fit"] = stage2_fit(v1, v2, y, list(plan.fit))["leak2"]
    upper = step_half_point(v1, v2, y, list(plan.up), result, 1)
    lower = step_half_point(v1, v2, y, list(plan.down), result, -1)
    result["v2_range"] = min(abs(upper), abs(lower))
    return result


# Comparator

@dataclass(frozen=True)
class RampPlan:
    start: int          # first edge of the ramp
    clocks: int         # edges per direction
    amplitude: float    # the ramp runs from -amplitude to +amplitude and back

    def corners(self):
        # knots on the clock's 50 % points, where the decisions are taken
        t0, t1, t2 = (edge(self.start + k * self.clocks) + EDGE / 2 for k in range(3))
        return [(0.0, -self.amplitude), (t0, -self.amplitude), (t1, self.amplitude),
                (t2, -self.amplitude), (t2 + 2 * PERIOD, -self.amplitude)]

    def at(self, times):
        when, level = zip(*self.corners())
        return np.interp(times, when, level)


def comparator_deck_values(plan, reset=2):
    corners = plan.corners()
    release = edge(reset - 1) + PERIOD / 2 + 1e-9
    sources = [
        "vo2cm o2cm 0 {vcm}",
        pwl_source("vo2p", "o2ps", "o2cm", [(t, f"{0.5 * v:.6e}") for t, v in corners]),
        "ro2p o2ps o2p 50",
        pwl_source("vo2n", "o2ns", "o2cm", [(t, f"{-0.5 * v:.6e}") for t, v in corners]),
        "ro2n o2ns o2n 50",
    ]
    return {"CLOCK_DELAY": seconds(CLOCK_DELAY), "CLOCK_HIGH": seconds(PERIOD / 2 - EDGE),
            "PERIOD": seconds(PERIOD), "RELEASE": seconds(release),
            "RELEASE_END": seconds(release + EDGE), "STIMULUS": "\n".join(sources),
            "STOP": seconds(corners[-1][0])}


def threshold(inputs, decisions, rising):
    """Midpoint between the input before the first flip and the input that
    flipped it. The stretch must start on one side and end on the other.
    With negative hysteresis the decisions toggle for a while after the
    first flip."""
    wanted = 1 if rising else -1
    if decisions[0] != -wanted or decisions[-1] != wanted:
        raise MeasureError(f"decisions do not cross on the {'up' if rising else 'down'} ramp")
    k = int(np.nonzero(decisions == wanted)[0][0])
    return 0.5 * (inputs[k - 1] + inputs[k])


def comparator(time, trace, plan, vdd):
    """Offset and hysteresis, so that y[n] = sign(v2 + offset + (h/2) y[n-1]).

    Each decision takes the planned v2 at its clock edge and reads dec half a
    period later. The node is only checked against the plan, 1 ns before the
    edge, since it carries 30 uV of kickback through the 50 ohm at slow_cold,
    which follows the last decision, and spikes of 0.1 mV.
    """
    points = {}
    for name, first in (("up", plan.start), ("down", plan.start + plan.clocks)):
        times = np.array([edge(k) for k in first + np.arange(plan.clocks + 1)]) + EDGE / 2
        seen = np.interp(times - 1e-9, time, trace["v2"])
        if np.median(np.abs(seen - plan.at(times - 1e-9))) > 0.1 * plan.amplitude:
            raise MeasureError("o2p - o2n does not follow the planned ramp")
        decisions = logic(np.interp(times + PERIOD / 2, time, trace["dec"]), vdd)
        points[name] = threshold(plan.at(times), decisions, name == "up")
    return {"comparator_offset": -0.5 * (points["up"] + points["down"]),
            "comparator_hysteresis": points["up"] - points["down"]}


# Timing

def timing_deck_values():
    # edges 3 and 4 are timed; edge 4's pulse ends just after edge 5
    return {"PERIOD": seconds(PERIOD), "CLOCK_DELAY": seconds(CLOCK_DELAY),
            "STOP": seconds(edge(5) + 5e-9), "MAX_STEP": "0.5n"}


TIMING = tuple(f"{name}_{k}" for k in (3, 4)
               for name in ("clock", "sample", "start_p", "end_p", "start_n", "end_n"))


def timing(values):
    """t_sample, t_start and t_end from the clock's rising 50 % point.

    For each decision the later DAC node sets the start and the end, and the
    later of the two decisions is kept. t_sample is the mean over both edges.
    """
    samples, starts, ends = [], [], []
    for k in (3, 4):
        clock = values[f"clock_{k}"]
        times = [values[f"{name}_{k}"] for name in ("sample", "start_p", "end_p", "start_n", "end_n")]
        if clock <= 0 or min(times) <= clock:
            raise MeasureError(f"edge {k}: a measure failed or falls before the clock")
        sample, start_p, end_p, start_n, end_n = (t - clock for t in times)
        if not (start_p < end_p and start_n < end_n):
            raise MeasureError(f"edge {k}: a DAC pulse ends before it starts")
        samples.append(sample)
        starts.append(max(start_p, start_n))
        ends.append(max(end_p, end_n))
    result = {"t_sample": float(np.mean(samples)), "t_start": max(starts), "t_end": max(ends)}
    if not result["t_sample"] < result["t_start"] < result["t_end"] < result["t_sample"] + 2 * PERIOD:
        raise MeasureError("timing is out of order")
    return result


# Noise

def noise(values, tolerance=0.03):
    """White and 1/f input noise, w^2 (1 + fc/f), from the noise integrated
    from BAND_LOW to each edge of NOISE_BANDS.

    An integral to B is w^2 (B - f0) + w^2 fc ln(B / f0), which is linear in
    w^2 and w^2 fc. Both are fitted by non-negative least squares relative
    to each integral, and the fit must give every integral within
    `tolerance`.
    """
    edges = np.array(list(NOISE_BANDS.values()))
    rms = np.array([values[name] for name in NOISE_BANDS])
    if not np.all(np.isfinite(rms)) or np.any(rms <= 0):
        raise MeasureError("a noise integral is not positive")
    order = np.argsort(edges)
    if np.any(np.diff(rms[order]) <= 0):
        raise MeasureError("the noise does not grow with the band")
    power = rms ** 2
    basis = np.column_stack([edges - BAND_LOW, np.log(edges / BAND_LOW)]) / power[:, None]
    (white, flicker), _ = nnls(basis, np.ones(edges.size))
    if white <= 0:
        raise MeasureError("the noise fit has no white part")
    worst = float(np.max(np.abs(np.sqrt(basis @ [white, flicker]) - 1)))
    if worst > tolerance:
        raise MeasureError(f"white and 1/f noise miss a band's integral by {100 * worst:.1f} %")
    result = {"noise_white": math.sqrt(white), "noise_corner": flicker / white, "noise_fit_error": worst}
    result.update({name: float(value) for name, value in zip(NOISE_BANDS, rms)})
    return result


# All runs

def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from error
    except ValueError as error:
        raise RunError(f"SIGNOFF_VDD is not a number: {error}") from error


def measure(folder, report=None):
    """Every block parameter at the run's corner, in SI units.

    `report(run)` is called after each ngspice run, for its times.
    """
    header, netlist, vdd = environment()
    folder = Path(folder)
    report = report or (lambda run: None)

    def simulate(name, values=None):
        run = run_deck(name, folder, header, netlist, values)
        report(run)
        return run

    result = {}
    run = simulate("passives")
    result.update(passives(read_prints(run.log, PASSIVES)))

    run = simulate("ota1_gain")
    frequency, columns = read_wrdata(run.folder / "ota1_gain.dat", 2)
    result.update(ota1_gain(frequency, *columns))

    run = simulate("ota1_range", ota1_ramp())
    scale, trace = read_trace(run.folder / "ota1_range.dat", ("vd", "v1"))
    result.update(ota1_range(scale, trace["vd"], trace["v1"]))

    # The leak comes from a free decay, since in the clocked run it is one of
    # four fitted terms and resolved only to about 0.1 % a clock.
    plan = decay_plan()
    run = simulate("decay", stage2_deck_values(plan))
    scale, trace = read_trace(run.folder / "decay.dat", ("v1", "v2", "p1e", "p2e", "dec"))
    decayed = decay(scale, trace, plan, vdd)
    result.update(decayed)

    plan = stage2_plan()
    run = simulate("stage2", stage2_deck_values(plan))
    scale, trace = read_trace(run.folder / "stage2.dat", ("v1", "v2", "p1e", "p2e", "dec"))
    fitted = stage2(scale, trace, plan, vdd, leak=decayed["leak2"])
    result.update({k: fitted[k] for k in ("gain2_in", "gain2_dac", "v2_range", "leak2_fit")})

    # An odd count keeps every decision off exactly zero, where a symmetric
    # comparator decides by its history.
    ramp = RampPlan(start=6, clocks=41, amplitude=1.2e-3)
    run = simulate("comparator", comparator_deck_values(ramp))
    scale, trace = read_trace(run.folder / "comparator.dat", ("v2", "dec"))
    result.update(comparator(scale, trace, ramp, vdd))

    run = simulate("timing", timing_deck_values())
    result.update(timing(read_prints(run.log, TIMING)))

    edges = {"BAND_" + name.split("_")[-1].upper(): f"{edge:g}" for name, edge in NOISE_BANDS.items()}
    run = simulate("noise", {"BAND_LOW": f"{BAND_LOW:g}", **edges})
    result.update(noise(read_prints(run.log, tuple(NOISE_BANDS))))

    result = {name: float(value) for name, value in result.items()}
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return result
