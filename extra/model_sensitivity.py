#!/usr/bin/env python3
"""Seed means of the model against one unit in the last printed digit of each block parameter."""

import argparse
import sys
from decimal import Decimal
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from skycid import kit, measure, model  # noqa: E402

MIM_UNIT_SIDE = 6.92


def last_digit(text):
    """One unit in the last digit of a number as printed; None for zero,
    whose last digit says nothing of its scale."""
    number = Decimal(text)
    if number.is_zero():
        return None
    return float(Decimal((0, (1,), number.as_tuple().exponent)))


def printed(path):
    """The block parameters as printed in parameters.txt, name to text."""
    texts = {}
    for line in Path(path).read_text().splitlines():
        match = measure.FIGURE_LINE.match(line)
        if match:
            texts[match.group(1)] = match.group(2)
    return texts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt of a model bench run")
    parser.add_argument("--temperature", type=float, default=27.0)
    arguments = parser.parse_args()

    values = model.read_parameters(arguments.parameters)
    texts = printed(arguments.parameters)
    mismatch = kit.mim_mismatch(MIM_UNIT_SIDE, MIM_UNIT_SIDE)

    def parameters(changed):
        return model.corner_parameters({**values, **changed}, arguments.temperature, mismatch)

    def means(changed):
        return model.tone_sndr(parameters(changed), -6)[0].mean(axis=0)

    columns = "  ".join(f"R={ratio:<5d}" for ratio in model.RATIOS)
    print(f"-6 dBFS SNDR, mean of {len(model.SEEDS)} seeds, change against the printed values (dB)")
    print(f"{'parameter':24s}{'printed':>14s}{'step':>11s}  {columns}")
    nominal = means({})
    print(f"{'(as printed)':24s}{'':25s}  " + "  ".join(f"{value:7.2f}" for value in nominal))
    moves, steps = [], {}
    for name in model.MEASURED:
        step = last_digit(texts[name])
        if step is None:
            print(f"{name:24s}{texts[name]:>14s}{'zero, kept':>11s}")
            continue
        steps[name] = step
        change = means({name: values[name] + step}) - nominal
        moves.append(change)
        row = "  ".join(f"{value:+7.2f}" for value in change)
        print(f"{name:24s}{texts[name]:>14s}{step:11.1e}  {row}")
    moves = np.array(moves)
    for label, row in (("rms of the changes", np.sqrt(np.mean(moves ** 2, axis=0))),
                       ("largest change", np.abs(moves).max(axis=0))):
        print(f"{label:49s}  " + "  ".join(f"{value:7.2f}" for value in row))

    print()
    print("Every figure with every parameter one step up at once")
    before, _ = model.figures(parameters({}))
    after, _ = model.figures(parameters({name: values[name] + step for name, step in steps.items()}))
    for name, value in before.items():
        if name in after:
            print(f"{name:28s}{value:12.5g}{after[name]:12.5g}{after[name] - value:+12.3g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError, ValueError, ArithmeticError) as error:
        sys.exit(f"model_sensitivity: {error}")
