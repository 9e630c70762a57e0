import math
from pathlib import Path

import numpy as np
import pytest

from skycid import blocks
from skycid.blocks import PERIOD, RunError, edge
from skycid.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


# Decks and runs

def test_render_fills_every_token_once():
    assert blocks.render("tran @STEP@ @STOP@ @STEP@", {"STEP": "1n", "STOP": "2u"}) == "tran 1n 2u 1n"


@pytest.mark.parametrize("values", [{"STEP": "1n"}, {"STEP": "1n", "STOP": "2u", "EXTRA": "3"}])
def test_render_refuses_a_missing_or_unused_value(values):
    with pytest.raises(RunError):
        blocks.render("tran @STEP@ @STOP@", values)


def test_staircase_moves_after_each_time_and_starts_from_moves_before_zero():
    points = blocks.steps(["1", "1", "2", "0"], [-1e-9, 5e-9, 10e-9, 20e-9], "9")
    assert points == [(0.0, "1"), (10e-9, "1"), (10e-9 + blocks.EDGE, "2"),
                      (20e-9, "2"), (20e-9 + blocks.EDGE, "0")]


@pytest.mark.parametrize("line", [
    "Error: measure tc failed", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted", "Error: no such vector v(o3p)"])
def test_failure_lines_void_a_run(line):
    assert blocks.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed", "Note: True gmin stepping completed",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"])
def test_fallback_and_progress_lines_do_not(line):
    assert not blocks.FAILURE.search(line)


def test_a_deck_with_an_error_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    good = "v1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)\nprint x\n.endc\n"
    run = blocks.run_deck("good", tmp_path, empty, empty, text=good)
    assert blocks.read_prints(run.log, ("x",)) == {"x": 1.0}
    with pytest.raises(RunError):
        blocks.run_deck("bad", tmp_path, empty, empty, text=good.replace("v(a)", "v(b)"))


# Parsers

def test_prints_are_read_by_name():
    values = blocks.read_prints((CASES / "blocks_passives.log").read_text(), blocks.PASSIVES)
    assert values["i_on_n"] == 2.1e-5
    assert values["c1_frequency"] == 1e6


@pytest.mark.parametrize("text", [
    "x = 1.0\n",                      # y missing
    "x = 1.0\ny = 2.0\nx = 3.0\n",    # x twice
    "x = 1.0\ny = 2.0e\n",            # garbled
    "x = 1.0\ny = nan\n"])
def test_prints_refuse_missing_repeated_or_garbled_values(text):
    with pytest.raises(MeasureError):
        blocks.read_prints(text, ("x", "y"))


def test_traces_refuse_garbled_or_missing_files():
    with pytest.raises(MeasureError):
        blocks.read_trace(CASES / "blocks_garbled.dat", ("a", "b"))
    with pytest.raises(MeasureError):
        blocks.read_trace(CASES / "no_such_file.dat", ("a", "b"))


def test_crossings_are_interpolated_in_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    trace = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert blocks.crossings(time, trace, 0.9, falling=True).tolist() == [2.5]
    assert blocks.crossings(time, trace, 0.9, falling=False).tolist() == [0.5]


def test_logic_levels_between_the_rails_are_refused():
    assert blocks.logic([0.05, 1.75], VDD).tolist() == [-1.0, 1.0]
    with pytest.raises(MeasureError):
        blocks.logic([0.05, 0.9], VDD)


# Stage 1 passives

def test_passives_from_known_currents():
    values = blocks.read_prints((CASES / "blocks_passives.log").read_text(), blocks.PASSIVES)
    result = blocks.passives(values)
    assert result["rin"] == pytest.approx(40e3, rel=1e-9)
    assert result["idac"] == pytest.approx(40e-6, rel=1e-9)
    assert result["rdac_zero"] == pytest.approx(20e3, rel=1e-9)
    assert result["c1"] == pytest.approx(5.5e-12, rel=1e-9)


def test_passives_refuse_a_dac_current_of_the_wrong_sign():
    values = blocks.read_prints((CASES / "blocks_passives.log").read_text(), blocks.PASSIVES)
    values["i_on_p"], values["i_on_n"] = values["i_on_n"], values["i_on_p"]
    with pytest.raises(MeasureError):
        blocks.passives(values)


# OTA1

def single_pole(gain=2000.0, pole=50e3, sign=1.0):
    frequency = np.logspace(2, 9, 141)
    response = sign * gain / (1 + 1j * frequency / pole)
    return frequency, response, np.ones_like(response)


def test_ota1_gain_and_unity_crossing_of_a_single_pole():
    frequency, vo, va = single_pole()
    result = blocks.ota1_gain(frequency, vo, va)
    assert result["ota1_gain"] == pytest.approx(2000, rel=1e-4)
    assert result["ota1_gbw"] == pytest.approx(100e6, rel=0.01)


def test_ota1_gain_refuses_an_inverted_response():
    frequency, vo, va = single_pole(sign=-1.0)
    with pytest.raises(MeasureError):
        blocks.ota1_gain(frequency, vo, va)


def ramp(positive, negative, gain=2000.0, amplitude=3e-3):
    """The range run's ramp through a soft limiter of different levels on
    each side, where the gain halves at level / sqrt(2)."""
    leg = np.linspace(0, 1, 1001)
    vd = np.concatenate([amplitude * leg, amplitude * (1 - 2 * leg[1:]), amplitude * (leg[1:] - 1)])
    time = np.arange(vd.size) * 1e-6
    level = np.where(vd > 0, positive, negative)
    return time, vd, level * np.tanh(gain * vd / level)


@pytest.mark.parametrize("positive, negative", [(1.2, 1.5), (1.5, 1.2)])
def test_ota1_range_is_the_smaller_half_gain_point(positive, negative):
    result = blocks.ota1_range(*ramp(positive, negative))
    assert result["v1_range"] == pytest.approx(1.2 / math.sqrt(2), rel=0.005)


def test_ota1_range_refuses_a_ramp_that_stays_linear():
    time, vd, _ = ramp(1.2, 1.2)
    with pytest.raises(MeasureError):
        blocks.ota1_range(time, vd, 2000 * vd)


# Stage 2

LEAK, GAIN_IN, GAIN_DAC, OFFSET = 0.002, 0.49, 0.205, 1e-3


def stage2_levels(plan, limit=None):
    """v2 after each p2 of a linear stage, and its steps slowed by a soft
    limit as the ramps approach it."""
    v2 = np.zeros(len(plan.v1))
    for k in range(1, len(plan.v1)):
        if plan.reset[k]:
            continue
        step = -LEAK * v2[k - 1] + GAIN_IN * plan.v1[k] - GAIN_DAC * plan.y[k] + OFFSET
        if limit is not None:
            # the step shrinks to half where its midpoint reaches `limit`
            middle = v2[k - 1] + step / 2
            step *= max(0.05, 1 - 0.5 * (middle / limit) ** 8)
        v2[k] = v2[k - 1] + step
    return v2


def stage2_trace(plan, v2):
    """Waveforms as the stage-2 run writes them: p1e falls 2 ns after each
    edge and p2e 2 ns after the falling edge, v1 moves a quarter period after
    the edge before, y a quarter period before its edge, and v2 in p2."""
    time = np.arange(0, edge(len(plan.v1)) + 2e-9, 0.1e-9)
    phase = np.mod(time - blocks.CLOCK_DELAY, PERIOD)

    def held(shift):
        index = np.floor((time - blocks.CLOCK_DELAY - shift) / PERIOD).astype(int)
        return np.clip(index, 0, len(plan.v1) - 1)

    p1e = np.where((phase < 2e-9) | (phase >= PERIOD / 2 + 3e-9), VDD, 0.0)
    p2e = np.where((phase >= 3e-9) & (phase < PERIOD / 2 + 2e-9), VDD, 0.0)
    return time, {"v1": plan.v1[np.clip(held(PERIOD / 4) + 1, 0, len(plan.v1) - 1)],
                  "v2": v2[held(3e-9)], "p1e": p1e, "p2e": p2e,
                  "dec": np.where(plan.y[held(-PERIOD / 4)] > 0, VDD, 0.0)}


def test_stage2_fit_recovers_a_known_linear_stage():
    plan = blocks.stage2_plan()
    v2 = stage2_levels(plan)
    rows = list(plan.fit)
    result = blocks.stage2_fit(plan.v1, v2, plan.y, rows)
    assert result["leak2"] == pytest.approx(LEAK, abs=1e-9)
    assert result["gain2_in"] == pytest.approx(GAIN_IN, rel=1e-9)
    assert result["gain2_dac"] == pytest.approx(GAIN_DAC, rel=1e-9)
    assert result["offset2"] == pytest.approx(OFFSET, rel=1e-9)


def test_stage2_fit_refuses_a_record_it_cannot_explain():
    plan = blocks.stage2_plan()
    v2 = np.random.default_rng(3).uniform(-0.3, 0.3, len(plan.v1))
    with pytest.raises(MeasureError):
        blocks.stage2_fit(plan.v1, v2, plan.y, list(plan.fit))


def test_half_step_point_of_a_hand_made_ramp():
    # steps of 0.1 expected; the share falls from 0.7 to 0.3 between the
    # midpoints 1.0 and 1.05, so it is 0.5 at 1.025
    v2 = np.array([0.0, 0.9, 0.965, 1.035, 1.065])
    v1 = np.full(v2.size, -0.2)
    y = np.full(v2.size, -1.0)
    fitted = {"leak2": 0.0, "gain2_in": 0.5, "gain2_dac": 0.2, "offset2": 0.0}
    assert blocks.step_half_point(v1, v2, y, [2, 3, 4], fitted, 1) == pytest.approx(1.025)
    with pytest.raises(MeasureError):
        blocks.step_half_point(v1, v2, y, [2, 3, 4], fitted, -1)


def test_stage2_from_waveforms():
    plan = blocks.stage2_plan()
    v2 = stage2_levels(plan, limit=1.4)
    time, trace = stage2_trace(plan, v2)
    result = blocks.stage2(time, trace, plan, VDD)
    assert result["gain2_in"] == pytest.approx(GAIN_IN, rel=1e-3)
    assert result["gain2_dac"] == pytest.approx(GAIN_DAC, rel=1e-3)
    assert result["leak2"] == pytest.approx(LEAK, abs=1e-3)
    # ramp steps are 0.2 V, and the half point lies between step midpoints
    assert result["v2_range"] == pytest.approx(1.4, rel=0.05)
    assert "leak2_fit" not in result


def test_stage2_with_the_decay_leak_keeps_its_own_fit_beside_it():
    plan = blocks.stage2_plan()
    time, trace = stage2_trace(plan, stage2_levels(plan, limit=1.4))
    result = blocks.stage2(time, trace, plan, VDD, leak=LEAK)
    assert result["leak2"] == pytest.approx(LEAK, rel=1e-12)
    assert result["leak2_fit"] == pytest.approx(LEAK, abs=1e-3)
    assert result["gain2_dac"] == pytest.approx(GAIN_DAC, rel=1e-3)


def test_stage2_refuses_decisions_that_differ_from_the_plan():
    plan = blocks.stage2_plan()
    time, trace = stage2_trace(plan, stage2_levels(plan, limit=1.4))
    trace["dec"] = VDD - trace["dec"]
    with pytest.raises(MeasureError):
        blocks.stage2(time, trace, plan, VDD)


def decay_levels(plan, leak, offset=0.0):
    v2 = np.zeros(len(plan.v1))
    for k in range(1, len(plan.v1)):
        if not plan.reset[k]:
            v2[k] = (1 - leak) * v2[k - 1] + GAIN_IN * plan.v1[k] + offset
    return v2


@pytest.mark.parametrize("leak", [0.003, -0.002])
def test_decay_fit_recovers_a_known_leak_and_its_sign(leak):
    plan = blocks.decay_plan()
    v2 = decay_levels(plan, leak, offset=2e-4)
    result = blocks.decay_fit(v2, list(plan.fit))
    assert result["leak2"] == pytest.approx(leak, abs=1e-9)
    assert result["decay_offset2"] == pytest.approx(2e-4, rel=1e-6)
    assert result["decay_start"] == pytest.approx(0.4 * GAIN_IN + 2e-4, rel=1e-9)


def test_decay_from_waveforms():
    plan = blocks.decay_plan()
    time, trace = stage2_trace(plan, decay_levels(plan, 0.003))
    assert blocks.decay(time, trace, plan, VDD)["leak2"] == pytest.approx(0.003, abs=1e-6)


def test_decay_refuses_a_stage_that_was_never_preset():
    plan = blocks.decay_plan()
    with pytest.raises(MeasureError):
        blocks.decay_fit(np.zeros(len(plan.v1)), list(plan.fit))


def test_decay_refuses_a_record_that_does_not_decay():
    plan = blocks.decay_plan()
    v2 = decay_levels(plan, 0.003)
    v2[plan.fit[10]] += 0.05
    with pytest.raises(MeasureError):
        blocks.decay_fit(v2, list(plan.fit))


def test_stage2_fit_with_a_given_leak():
    plan = blocks.stage2_plan()
    v2 = stage2_levels(plan)
    result = blocks.stage2_fit(plan.v1, v2, plan.y, list(plan.fit), leak=LEAK)
    assert result["gain2_in"] == pytest.approx(GAIN_IN, rel=1e-9)
    assert result["gain2_dac"] == pytest.approx(GAIN_DAC, rel=1e-9)
    # a leak far from the record's own shows in the residual
    with pytest.raises(MeasureError):
        blocks.stage2_fit(plan.v1, v2, plan.y, list(plan.fit), leak=LEAK + 0.05)


# Comparator

def comparator_run(plan, offset, hysteresis):
    """Decisions of y[n] = sign(v2 + offset + (h/2) y[n-1]) on the planned
    ramp, as waveforms: dec moves 1 ns after each edge."""
    time = np.arange(0, plan.corners()[-1][0], 0.1e-9)
    v2 = plan.at(time)
    dec = np.zeros_like(time)
    last = -1.0
    for k in range(plan.start - 2, plan.start + 2 * plan.clocks + 2):
        at = edge(k) + blocks.EDGE / 2
        last = 1.0 if plan.at(at) + offset + 0.5 * hysteresis * last > 0 else -1.0
        dec[time >= at + 1e-9] = VDD if last > 0 else 0.0
    return time, {"v2": v2, "dec": dec}


@pytest.mark.parametrize("offset, hysteresis", [(-0.05e-3, 0.4e-3), (0.05e-3, -0.2e-3)])
def test_comparator_offset_and_hysteresis(offset, hysteresis):
    # Steps of 0.1 mV with both thresholds on midpoints, so the answer is
    # exact. Negative hysteresis toggles the decisions between the two.
    plan = blocks.RampPlan(start=6, clocks=20, amplitude=1e-3)
    result = blocks.comparator(*comparator_run(plan, offset, hysteresis), plan, VDD)
    assert result["comparator_offset"] == pytest.approx(offset, abs=1e-12)
    assert result["comparator_hysteresis"] == pytest.approx(hysteresis, abs=1e-12)


def test_comparator_refuses_an_input_off_the_plan():
    plan = blocks.RampPlan(start=6, clocks=20, amplitude=1e-3)
    time, trace = comparator_run(plan, 0.0, 0.2e-3)
    trace["v2"] = -trace["v2"]
    with pytest.raises(MeasureError):
        blocks.comparator(time, trace, plan, VDD)


def test_comparator_refuses_a_ramp_that_never_flips():
    plan = blocks.RampPlan(start=6, clocks=20, amplitude=1e-3)
    with pytest.raises(MeasureError):
        blocks.comparator(*comparator_run(plan, 2e-3, 0.0), plan, VDD)


def test_threshold_takes_the_first_flip_and_refuses_an_unfinished_one():
    inputs = np.linspace(-1, 1, 9)
    assert blocks.threshold(inputs, np.array([-1, -1, -1, 1, -1, 1, 1, 1, 1]), rising=True) == -0.375
    with pytest.raises(MeasureError):
        blocks.threshold(inputs, np.array([-1, -1, -1, 1, 1, 1, 1, 1, -1]), rising=True)
    with pytest.raises(MeasureError):
        blocks.threshold(inputs, np.array([1, -1, -1, 1, 1, 1, 1, 1, 1]), rising=True)


# Timing

def test_timing_takes_the_later_node_and_decision():
    values = blocks.read_prints((CASES / "blocks_timing.log").read_text(), blocks.TIMING)
    result = blocks.timing(values)
    assert result["t_sample"] == pytest.approx(1.76015e-9, abs=1e-15)
    assert result["t_start"] == pytest.approx(25.1883e-9, abs=1e-15)
    assert result["t_end"] == pytest.approx(49.6180e-9, abs=1e-15)


@pytest.mark.parametrize("swap", ["start", "end"])
def test_timing_picks_the_later_node_in_either_order(swap):
    values = blocks.read_prints((CASES / "blocks_timing.log").read_text(), blocks.TIMING)
    first = blocks.timing(values)
    for k in (3, 4):
        values[f"{swap}_p_{k}"], values[f"{swap}_n_{k}"] = values[f"{swap}_n_{k}"], values[f"{swap}_p_{k}"]
    assert blocks.timing(values) == first


def test_timing_refuses_a_failed_measure():
    values = blocks.read_prints((CASES / "blocks_timing.log").read_text(), blocks.TIMING)
    values["end_n_4"] = -1
    with pytest.raises(MeasureError):
        blocks.timing(values)


# Noise

def band_integrals(white, corner):
    """rms noise from 10 Hz to each band edge for a density white^2 (1 + corner/f)."""
    return {name: white * math.sqrt(edge - 10 + corner * math.log(edge / 10))
            for name, edge in blocks.NOISE_BANDS.items()}


@pytest.mark.parametrize("white, corner", [(69e-9, 1800.0), (30e-9, 25e3), (50e-9, 0.0)])
def test_noise_fit_recovers_white_and_flicker(white, corner):
    result = blocks.noise(band_integrals(white, corner))
    assert result["noise_white"] == pytest.approx(white, rel=1e-9)
    assert result["noise_corner"] == pytest.approx(corner, abs=1e-6 * (1 + corner))
    assert result["noise_fit_error"] < 1e-9


def test_noise_fit_reads_each_band_by_its_name():
    # 80 and 40 kHz swapped would give a flicker corner of the wrong size
    values = band_integrals(69e-9, 1800.0)
    values["noise_rms_80k"], values["noise_rms_40k"] = values["noise_rms_40k"], values["noise_rms_80k"]
    with pytest.raises(MeasureError, match="grow"):
        blocks.noise(values)


def test_noise_fit_refuses_a_shape_it_cannot_follow():
    # a bump between 40 and 80 kHz
    values = {"noise_rms_40k": 12e-6, "noise_rms_80k": 30e-6, "noise_rms_160k": 31e-6}
    with pytest.raises(MeasureError, match="miss"):
        blocks.noise(values)


@pytest.mark.parametrize("name, value", [("noise_rms_160k", 0.0), ("noise_rms_40k", -1e-6),
                                         ("noise_rms_80k", float("nan"))])
def test_noise_fit_refuses_a_missing_figure(name, value):
    values = band_integrals(69e-9, 1800.0)
    values[name] = value
    with pytest.raises(MeasureError):
        blocks.noise(values)
