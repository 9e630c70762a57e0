"""Nominal values of the kit's passives, and device lines of our netlists."""

import os
import re
from pathlib import Path

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise RuntimeError(f"no sky130A model folder under {root}")
    return folder


def nominal_parameters():
    """Centre values of the resistor and capacitor parameters (tt, nominal)."""
    values = {}
    for name in ("parameters_res_nom.spice", "parameters_cap_nom.spice"):
        for line in (kit_folder() / name).read_text().splitlines():
            match = PARAMETER.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def res_high_po(w, l, values=None):
    """Resistance of sky130_fd_pr__res_high_po (um) as the kit's model gives it."""
    values = values or nominal_parameters()
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    head = 345.8312 * values["sw_poly_head_res"] / (weff + 0.1558)
    return head + values["sw_sky130_fd_pr__res_high_po_rs"] * (l + 0.247) / weff


def cap_mim_m3_1(w, l, values=None):
    """Capacitance of sky130_fd_pr__cap_mim_m3_1 (um) as the kit's model gives it."""
    values = values or nominal_parameters()
    grow = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (w + grow) * (l + grow)


GLOBAL_PARAMETER = re.compile(r"^\+\s*(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")


def mim_mismatch(w, l, values=None):
    """Sigma of a cap_mim_m3_1's relative error (um), from the kit's mismatch model."""
    values = values or nominal_parameters()
    found = {}
    for line in (kit_folder() / "models_global.spice").read_text().splitlines():
        match = GLOBAL_PARAMETER.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if "sw_mm_cmim" not in found:
        raise RuntimeError("the kit gives no sw_mm_cmim")
    grow = values["sw_cap_mim_dw"] * 1e6
    return found["sw_mm_cmim"] / ((w + grow) * (l + grow)) ** 0.5


def devices(path):
    """Instance lines of a SPICE file as {subcircuit/instance: (model, {param: value})}."""
    lines, found, scope = [], {}, ""
    for raw in Path(path).read_text().splitlines():
        text = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            scope = words[1]
        elif words[0].lower().startswith(".ends"):
            scope = ""
        elif words[0][0] in "xX":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            found[f"{scope}/{words[0].lower()}"] = (model, params)
    return found
