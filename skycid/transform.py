"""Exact continuous-to-discrete transform of the first integrator."""

from dataclasses import dataclass

PERIOD = 1 / 20.48e6
FULL_SCALE = 0.8
DAC_LEVEL = 0.4
PULSE_WIDTH = 0.5


@dataclass(frozen=True)
class Prototype:
    c1: float = 2 / 9
    b1: float = 2 / 9
    a2: float = 0.5
    b2: float = 0.25


@dataclass(frozen=True)
class Stage1:
    rin: float
    rdac: float
    c1: float
    direct: float


def pulse_taps(theta, width=PULSE_WIDTH, taps=3):
    """Share of a unit-area pulse on [theta, theta + width] in each period.

    Tap k (k = 1, 2, ...) is what the integrator gains between samples k - 1
    and k, which is the integrator's sampled pulse response, differenced.
    """
    if not 0 <= theta or not 0 < width:
        raise ValueError("theta must be >= 0 and the width > 0")
    start, stop = theta, theta + width
    result = []
    for k in range(1, taps + 1):
        overlap = max(0.0, min(stop, k) - max(start, k - 1))
        result.append(overlap / width)
    if abs(sum(result) - 1) > 1e-12:
        raise ValueError("pulse runs past the taps kept")
    return result


def transform(prototype=Prototype(), theta=0.5, rin=40e3, period=PERIOD,
              dac_level=DAC_LEVEL, full_scale=FULL_SCALE, width=PULSE_WIDTH):
    """Rin, Rdac and C1 for the prototype, and the direct-path constant.

    The prototype is v1[n+1] = v1[n] + c1 x[n] - b1 y[n] and
    v2[n+1] = v2[n] + a2 v1[n] - b2 y[n] in full-scale units. We match the
    RC integrator's sampled response to the DAC pulse, which runs on
    [theta, theta + width] periods after the decision (impulse invariance).
    The part of the pulse that lands after the next sample reaches v1 one
    period late, and the direct-path constant is the feedback that restores
    the prototype. It is zero while the pulse ends by the sample.

    Input: a DC input x (full-scale units) drives x * full_scale across the
    differential Rin, so v1 gains c1 = period / (Rin C1) a period.
    DAC: +-dac_level a side for width periods gives
    b1 = 2 dac_level width period / (full_scale Rdac C1).
    """
    c1 = period / (prototype.c1 * rin)
    rdac = 2 * dac_level * width * period / (full_scale * prototype.b1 * c1)
    taps = pulse_taps(theta, width)
    if taps[0] == 0:
        raise ValueError("no part of the pulse lands before the next sample")
    direct = prototype.b1 * sum(taps[1:])
    return Stage1(rin=rin, rdac=rdac, c1=c1, direct=direct)


def sampled_dac_response(stage, theta, period=PERIOD, dac_level=DAC_LEVEL,
                         full_scale=FULL_SCALE, width=PULSE_WIDTH, taps=3):
    """v1 at samples 1, 2, ... after a decision y = +1, in full-scale units."""
    area = 2 * dac_level * width * period / (full_scale * stage.rdac * stage.c1)
    shares = pulse_taps(theta, width, taps)
    response, total = [], 0.0
    for share in shares:
        total -= area * share
        response.append(total)
    return response


if __name__ == "__main__":
    stage = transform()
    print(f"Rin {stage.rin / 1e3:.2f} kohm, Rdac {stage.rdac / 1e3:.2f} kohm, "
          f"C1 {stage.c1 * 1e12:.3f} pF, direct {stage.direct:.4f}")
