#!/usr/bin/env python3
"""capdac alone: charge per DAC step into an ideal virtual ground against Cd2 as extracted."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402
from skycid.blocks import RunError, pwl_source, read_prints, run_deck, steps  # noqa: E402
from skycid.measure import MeasureError  # noqa: E402
from skycid.transform import PERIOD  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = {"p": "s2p", "n": "s2n"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# Phases: p1 then p2 in each clock, 1 ns apart, with 200 ps edges. Clock 0 settles the plates; clocks 1 to 3
# take dec = 0, 1, 0, so the steps 1 to 2 and 2 to 3 go both ways.
START = 5e-9
GAP = 1e-9
DECISIONS = (1, 0, 1, 0)


# Netlist

def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def subcircuit_lines(text, name):
    """Logical lines of one subcircuit, continuations joined, comments dropped."""
    try:
        subcircuits = merge_fingers.read_subcircuits(text)
    except merge_fingers.NetlistError as error:
        raise MeasureError(str(error)) from None
    if name not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return subcircuits[name]["lines"]


def split_line(line):
    """Name, nodes and model of an instance as one list, and its parameters."""
    try:
        name, nodes, model, params = merge_fingers.split_instance(line)
    except merge_fingers.NetlistError as error:
        raise MeasureError(str(error)) from None
    return [name, *nodes, model], params


def plate_nets(lines, port):
    """Top and bottom plate nets of the Cd2 unit whose p2 switch (NMOS, gate p2) reaches port.

    Shorted dummy units are skipped, since both their plates are on one net.
    """
    tops = set()
    for line in lines:
        words, _ = split_line(line)
        if line[0] in "xX" and len(words) == 6 and re.match(r"sky130_fd_pr__nfet_", words[5]):
            drain, gate, source = words[1:4]
            if gate == "p2" and port in (drain, source):
                tops.add(source if drain == port else drain)
    if len(tops) != 1:
        raise MeasureError(f"expected one p2 switch net on {port}, found {sorted(tops) or 'none'}")
    top = tops.pop()
    units = []
    for line in lines:
        words, params = split_line(line)
        if line[0] in "xX" and len(words) == 4 and words[3] == MIM and words[1] != words[2] and top in words[1:3]:
            units.append((words[1], words[2], params))
    if len(units) != 1:
        raise MeasureError(f"expected one MIM unit on {top}, found {len(units)}")
    first, second, params = units[0]
    if first != top:
        raise MeasureError(f"the MIM unit on {top} has its top plate on {first}")
    return top, second, params


def extracted_cd2(lines, port):
    """Cd2 of one side: the MIM unit's w, l and count, and Magic's wiring capacitance between its plates (F)."""
    top, bottom, params = plate_nets(lines, port)
    try:
        w, l = spice_number(params["w"]), spice_number(params["l"])
    except KeyError as error:
        raise MeasureError(f"the MIM unit on {top} has no {error.args[0]}") from None
    count = spice_number(params.get("m", params.get("mult", "1")))
    wiring = 0.0
    for line in lines:
        words = line.split()
        if line[0] in "cC" and len(words) >= 4 and {words[1], words[2]} == {top, bottom}:
            wiring += spice_number(words[3])
    return {"top": top, "bottom": bottom, "w": w, "l": l, "count": count, "wiring": wiring}


# Deck

def clock_start(k):
    return START + k * PERIOD


def p2_window(k):
    """From the middle of the gap before clock k's p2 to the middle of the gap after it."""
    return clock_start(k) + PERIOD / 2 - GAP / 2, clock_start(k) + PERIOD - GAP / 2


def deck(sides):
    """Deck body: the DAC between ideal sources, and a reference MIM unit of each side's size stepped across
    the reference span once."""
    high, low = "{vdd}", "0"
    p1_times, p1_levels, p2_times, p2_levels, dec_times, dec_levels = [], [], [0.0], [low], [], []
    for k, bit in enumerate(DECISIONS):
        begin = clock_start(k)
        p1_times += [begin if k else 0.0, begin + PERIOD / 2 - GAP]
        p1_levels += [high, low]
        p2_times += [begin + PERIOD / 2, begin + PERIOD - GAP]
        p2_levels += [high, low]
        dec_times.append(begin + 2e-9 if k else 0.0)
        dec_levels.append(high if bit else low)

    def inverse(levels):
        return [low if level == high else high for level in levels]

    sources = [("vp1", "p1", p1_times, p1_levels), ("vp1b", "p1b", p1_times, inverse(p1_levels)),
               ("vp2", "p2", p2_times, p2_levels), ("vp2b", "p2b", p2_times, inverse(p2_levels)),
               ("vdec", "dec", dec_times, dec_levels), ("vdecb", "decb", dec_times, inverse(dec_levels))]
    lines = [
        "vdd vdd 0 {vdd}",
        "vrp vrefp 0 {vrefp}",
        "vrn vrefn 0 {vrefn}",
        "vcm vcm 0 {vcm}",
        "* ideal virtual grounds",
        "vsp s2p 0 {vcm}",
        "vsn s2n 0 {vcm}",
    ]
    for name, node, times, levels in sources:
        lines.append(pwl_source(name, node, "0", steps(levels, times, levels[0])))
    lines.append("xdac dec decb p1 p1b p2 p2b vrefp vrefn vcm s2p s2n vdd 0 capdac")
    for side, unit in sides.items():
        lines.append(pwl_source(f"vunit{side}", f"unit{side}", "0", steps(["{vrefp}"], [START], "{vrefn}")))
        lines.append(f"xunit{side} unit{side} 0 {MIM} w={unit['w']:g} l={unit['l']:g}")

    stop = clock_start(len(DECISIONS)) + 2e-9
    control = [".control", "save i(vsp) i(vsn) i(vunitp) i(vunitn)", f"tran 10p {stop:.6e} 0 20p"]
    for k in range(len(DECISIONS)):
        begin, end = p2_window(k)
        for side in SIDES:
            control.append(f"meas tran q_{side}{k} integ i(vs{side}) from={begin:.6e} to={end:.6e}")
            control.append(f"print q_{side}{k}")
    for side in sides:
        control.append(f"meas tran qref_{side} integ i(vunit{side}) from=0 to={START + 5e-9:.6e}")
        control.append(f"print qref_{side}")
    control.append(".endc")
    return "\n".join(lines + [""] + control) + "\n"


# Results

def reference_capacitance(charge, span):
    """MIM capacitance from the charge that its source gave while stepping it up by span.

    ngspice counts a source's current from its positive node through the source, so charging the unit reads
    negative.
    """
    if span <= 0:
        raise MeasureError(f"reference span {span} V is not positive")
    if charge >= 0:
        raise MeasureError(f"the reference unit took {charge:.3g} C on a rising step")
    return -charge / span


def step_ratios(charges, decisions, capacitance, span, side):
    """Charge per DAC step over span times Cd2, for each change of decision between clocks.

    The charge is what the p2 phase pushes into the virtual ground. The s2p side's bottom plate goes to vrefp
    when dec = 0, the s2n side's when dec = 1, so a step is the charge with the plate at vrefp less the charge
    with it at vrefn.
    """
    if capacitance <= 0:
        raise MeasureError(f"Cd2 of {capacitance:.3g} F is not positive")
    ratios = {}
    high = 0 if side == "p" else 1
    for k in range(1, len(decisions)):
        if decisions[k] == decisions[k - 1]:
            continue
        now, before = charges[k], charges[k - 1]
        step = now - before if decisions[k] == high else before - now
        ratios[f"dec {decisions[k - 1]} to {decisions[k]}"] = step / (span * capacitance)
    if not ratios:
        raise MeasureError("the decisions never change")
    return ratios


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        span = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from None

    lines = subcircuit_lines(Path(netlist).read_text(), "capdac")
    sides = {side: extracted_cd2(lines, port) for side, port in SIDES.items()}
    run = run_deck("capdac_alone", folder, header, netlist, text=deck(sides))
    names = [f"q_{side}{k}" for k in range(len(DECISIONS)) for side in SIDES] + [f"qref_{side}" for side in SIDES]
    charges = read_prints(run.log, names)

    for side, unit in sides.items():
        mim = unit["count"] * reference_capacitance(charges[f"qref_{side}"], span)
        cd2 = mim + unit["wiring"]
        print(f"capdac_alone: Cd2 on {SIDES[side]} is {unit['top']}-{unit['bottom']}, MIM {1e15 * mim:.2f} fF "
              f"and wiring {1e15 * unit['wiring']:.2f} fF", file=sys.stderr)
        print(f"cd2_{side}_ff = {1e15 * cd2:.4f}")
        for k in range(len(DECISIONS)):
            print(f"capdac_alone: {SIDES[side]} clock {k} dec {DECISIONS[k]}: "
                  f"{1e15 * charges[f'q_{side}{k}']:.3f} fC", file=sys.stderr)
        series = [charges[f"q_{side}{k}"] for k in range(len(DECISIONS))]
        for case, ratio in step_ratios(series[1:], DECISIONS[1:], cd2, span, side).items():
            print(f"capdac_alone: {SIDES[side]} {case}: {ratio:.5f}", file=sys.stderr)
            print(f"charge_ratio = {ratio:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RunError, OSError, ValueError) as error:
        print(f"capdac_alone: {error}", file=sys.stderr)
        sys.exit(1)
