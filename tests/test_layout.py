import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
# the last int1 script that drew its own device shapes
SHAPES_BEFORE_DEVICES = "937a382"


def draw(script, folder):
    subprocess.run([sys.executable, str(script)], cwd=folder, check=True, capture_output=True)
    return folder / "build" / "gds" / f"{Path(script).stem}.gds"


def differing_layers(first, second):
    """Layers whose shapes differ between two GDS files (KLayout XOR of the flattened top cells)."""
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    infos = {(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()}
    differing = []
    for number, datatype in sorted(infos):
        regions = []
        for layout in layouts:
            index = layout.find_layer(number, datatype)
            top = layout.top_cell()
            regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            differing.append((number, datatype))
    return differing


def texts(path):
    layout = db.Layout()
    layout.read(str(path))
    found = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().each_shape(index):
            if shape.is_text():
                found.add((layout.get_info(index).layer, shape.text.string, shape.text.x, shape.text.y))
    return found


def test_int1_is_unchanged_by_the_shared_device_shapes(tmp_path):
    old_script = tmp_path / "old" / "int1.py"
    old_script.parent.mkdir()
    source = subprocess.run(["git", "show", f"{SHAPES_BEFORE_DEVICES}:layout/int1.py"], cwd=ROOT,
                            check=True, capture_output=True, text=True).stdout
    old_script.write_text(source)
    old = draw(old_script, old_script.parent)
    new_folder = tmp_path / "new"
    new_folder.mkdir()
    new = draw(ROOT / "layout" / "int1.py", new_folder)
    assert differing_layers(old, new) == []
    assert texts(old) == texts(new)


def test_the_xor_sees_one_moved_shape(tmp_path):
    paths = []
    for name, shift in (("a", 0), ("b", 5)):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("top")
        cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
        cell.shapes(layout.layer(69, 20)).insert(db.Box(shift, 0, 1000 + shift, 1000))
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    assert differing_layers(*paths) == [(69, 20)]
    assert differing_layers(paths[1], paths[0]) == [(69, 20)]


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        differing_layers(tmp_path / "none.gds", tmp_path / "none.gds")
