# Loads a bench or flow script, which is no package, as a module for its tests

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(output):
    """Figures a script printed as 'name = value', each name with every value it was given."""
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result.setdefault(name, []).append(float(value))
    return result
