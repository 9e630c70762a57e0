import pytest

from skycid.transform import Prototype, pulse_taps, sampled_dac_response, transform

PERIOD = 1 / 20.48e6


def test_nominal_components():
    stage = transform(theta=0.5)
    assert stage.rin == pytest.approx(40e3)
    assert stage.rdac == pytest.approx(20e3)
    assert stage.c1 == pytest.approx(4.5 * PERIOD / 40e3)
    assert stage.c1 == pytest.approx(5.493e-12, rel=1e-3)
    assert stage.direct == 0


def test_dac_pulse_gives_b1_at_the_next_sample():
    stage = transform(theta=0.5)
    assert sampled_dac_response(stage, 0.5) == pytest.approx([-2 / 9, -2 / 9, -2 / 9])


@pytest.mark.parametrize("theta, spill", [(0.55, 0.1), (0.6, 0.2), (0.45, 0.0), (0.3, 0.0)])
def test_direct_path_is_the_share_past_the_sample(theta, spill):
    stage = transform(theta=theta)
    assert stage.direct == pytest.approx(2 / 9 * spill)
    response = sampled_dac_response(stage, theta)
    assert response[0] == pytest.approx(-2 / 9 * (1 - spill))
    assert response[1] == pytest.approx(-2 / 9)


def test_rdac_tracks_b1_and_the_reference():
    half = transform(Prototype(b1=1 / 9))
    assert half.rdac == pytest.approx(40e3)
    assert transform(dac_level=0.2).rdac == pytest.approx(10e3)


def test_pulse_taps_sum_to_one():
    assert pulse_taps(0.5) == pytest.approx([1, 0, 0])
    assert pulse_taps(0.75) == pytest.approx([0.5, 0.5, 0])


@pytest.mark.parametrize("theta", [-0.1, 1.0, 3.0])
def test_transform_rejects_a_pulse_that_misses_the_sample(theta):
    with pytest.raises(ValueError):
        transform(theta=theta)
