"""Merge the fingers of Magic's extracted netlist back into the schematic's devices."""

import argparse
import re
import sys
from collections import defaultdict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if len(words) < 3:
        raise NetlistError(f"instance without nodes and model: {line!r}")
    return words[0], words[1:-1], words[-1], params


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r} in {line!r}") from None


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            current = words[1]
            subcircuits[current] = {"ports": [w for w in words[2:] if "=" not in w], "lines": []}
        elif lower.startswith(".ends"):
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(line)
    return subcircuits


def flatten(subcircuits, name, nets=None, prefix=""):
    """Flat list of MOS devices (model, drain, gate, source, bulk, w, l, nf) of one subcircuit.

    Inner nets of a child get the instance name and an underscore in front, as Magic names them.
    """
    body = subcircuits[name]
    nets = nets or {port: port for port in body["ports"]}
    devices = []
    for line in body["lines"]:
        if not line[0] in "xX":
            continue
        instance, nodes, model, params = split_instance(line)
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(nodes):
                raise NetlistError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            child = prefix + instance.lower() + "_"
            devices += flatten(subcircuits, model, dict(zip(ports, mapped)), child)
        elif MOS.match(model):
            if len(mapped) != 4:
                raise NetlistError(f"{instance}: a MOS needs four nodes")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{instance} has no {key}")
            w, l = number(params["w"], line), number(params["l"], line)
            nf = int(number(params.get("nf", "1"), line))
            devices.append((model, *mapped, w, l, nf))
    return devices


def group_key(model, drain, gate, source, bulk, l):
    return (model, round(l, 4), gate, bulk, frozenset((drain, source)))


def merge(schematic_text, extracted_text, cell):
    """The extracted cell with each group of parallel fingers written as the schematic's devices."""
    schematic = read_subcircuits(schematic_text)
    if cell not in schematic:
        raise NetlistError(f"the schematic has no subcircuit {cell}")
    wanted = defaultdict(list)
    for model, drain, gate, source, bulk, w, l, nf in flatten(schematic, cell):
        wanted[group_key(model, drain, gate, source, bulk, l)].append((drain, source, w, nf))

    extracted = read_subcircuits(extracted_text)
    if cell not in extracted:
        raise NetlistError(f"the extracted netlist has no subcircuit {cell}")
    fingers = defaultdict(list)
    kept = []
    for line in extracted[cell]["lines"]:
        if line[0] in "xX":
            instance, nodes, model, params = split_instance(line)
            if MOS.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{instance}: a MOS needs four nodes")
                drain, gate, source, bulk = nodes
                for key in ("w", "l") + SIZE_KEYS:
                    if key not in params:
                        raise NetlistError(f"{instance} has no {key}")
                sizes = {key: number(params[key], line) for key in ("w", "l") + SIZE_KEYS}
                if "nf" in params and number(params["nf"], line) != 1:
                    raise NetlistError(f"{instance}: expected one finger a device")
                fingers[group_key(model, drain, gate, source, bulk, sizes["l"])].append((nodes, sizes))
                continue
        kept.append(line)

    devices = []
    for key, group in fingers.items():
        model, l, gate, bulk, _ = key
        total = {name: sum(sizes[name] for _, sizes in group) for name in ("w",) + SIZE_KEYS}
        targets = wanted.pop(key, None)
        if targets is None:
            # Dummies, whose terminals the schematic doesn't have, stay as one device of all their fingers.
            drain, _, source, _ = group[0][0]
            targets = [(drain, source, total["w"], len(group))]
        target_w = sum(w for _, _, w, _ in targets)
        if abs(target_w - total["w"]) > 0.01 * target_w:
            raise NetlistError(f"{model} gate {gate}: fingers add up to w={total['w']:g}, the schematic to {target_w:g}")
        target_nf = sum(nf for _, _, _, nf in targets)
        if target_nf != len(group):
            raise NetlistError(f"{model} gate {gate}: {len(group)} fingers drawn, {target_nf} in the schematic")
        for drain, source, w, nf in targets:
            share = w / target_w
            sizes = " ".join(f"{name}={total[name] * share:.6g}" for name in SIZE_KEYS)
            devices.append(f"{drain} {gate} {source} {bulk} {model} w={w:.6g} l={l:g} nf={nf} {sizes}")
    if wanted:
        missing = ", ".join(f"{key[0]} gate {key[2]}" for key in wanted)
        raise NetlistError(f"schematic devices with no fingers in the layout: {missing}")

    out = [f"* {cell}, Magic's extraction with its fingers merged into the schematic's devices",
           "* Generated by layout/merge_fingers.py; do not edit.",
           f".subckt {cell} {' '.join(extracted[cell]['ports'])}"]
    out += [f"XM{index} {line}" for index, line in enumerate(sorted(devices))]
    out += kept
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.schematic) as schematic, open(args.extracted) as extracted:
            text = merge(schematic.read(), extracted.read(), args.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
