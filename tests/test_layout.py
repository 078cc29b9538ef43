import os
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/quad_div2.py"
PORTS = ["ckp", "ckn", "ip", "in", "qp", "qn", "ibias", "vdd", "gnd"]

# Metals and the cuts between them, (layer, datatype)
METALS = {(8, 0): "M1", (10, 0): "M2", (30, 0): "M3", (50, 0): "M4", (67, 0): "M5", (126, 0): "TM1"}
CUTS = {(19, 0): ("M1", "M2"), (29, 0): ("M2", "M3"), (49, 0): ("M3", "M4"), (66, 0): ("M4", "M5"),
        (125, 0): ("M5", "TM1")}
LABEL_LAYERS = {8: "M1", 10: "M2", 30: "M3", 50: "M4", 67: "M5", 126: "TM1"}


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit for the layout tests"
    gds = tmp_path_factory.mktemp("layout") / "quad_div2.gds"
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(gds)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    cells = gdstk.read_gds(str(gds)).top_level()
    assert [cell.name for cell in cells] == ["quad_div2"]
    return cells[0]


def boxes(cell):
    """Bounding boxes of the flattened metal and cut shapes, with their layer names."""
    shapes = []
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in METALS or key in CUTS:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.append((METALS.get(key) or key, x0, y0, x1, y1, polygon.area()))
    return shapes


def nets(cell):
    """Connected pieces of metal: touching shapes of one metal, and cuts to the metals either side."""
    shapes = boxes(cell)
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def joined(a, b):
        if isinstance(a, tuple) and isinstance(b, tuple):
            return False
        if isinstance(a, tuple):
            a, b = b, a
        return a == b if isinstance(b, str) else a in CUTS[b]

    order = sorted(range(len(shapes)), key=lambda i: shapes[i][1])
    for position, i in enumerate(order):
        layer, x0, y0, x1, y1, _ = shapes[i]
        for j in order[position + 1:]:
            other = shapes[j]
            if other[1] > x1:
                break
            if other[2] <= y1 and other[4] >= y0 and joined(layer, other[0]):
                parent[find(i)] = find(j)
    pieces = defaultdict(list)
    for i in range(len(shapes)):
        pieces[find(i)].append(shapes[i])
    return list(pieces.values())


def net_of(pieces, cell, name):
    label = next(text for text in cell.labels if text.text == name)
    x, y = label.origin
    metal = LABEL_LAYERS[label.layer]
    for piece in pieces:
        if any(shape[0] == metal and shape[1] <= x <= shape[3] and shape[2] <= y <= shape[4] for shape in piece):
            return piece
    raise AssertionError(f"label {name} lies on no {metal}")


def summary(piece):
    area = defaultdict(float)
    cuts = Counter()
    for layer, *_, shape_area in piece:
        if isinstance(layer, tuple):
            cuts[layer] += 1
        else:
            area[layer] += shape_area
    return {layer: round(value, 4) for layer, value in area.items()}, cuts


def test_every_port_labelled_on_metal(top):
    polygons = top.get_polygons()
    labels = {text.text: text for text in top.labels if text.texttype == 25}
    assert sorted(labels) == sorted(PORTS)
    for name, text in labels.items():
        assert text.layer in LABEL_LAYERS, f"{name} is not on a metal"
        x, y = text.origin
        assert any(polygon.layer == text.layer and polygon.datatype == 0 and polygon.contain(text.origin)
                   for polygon in polygons), f"{name} at ({x}, {y}) has no metal under it"


def test_outputs_are_separate_nets(top):
    pieces = nets(top)
    found = [id(net_of(pieces, top, name)) for name in ("ip", "in", "qp", "qn")]
    assert len(set(found)) == 4


def test_i_and_q_wiring_mirrored(top):
    pieces = nets(top)
    for i_name, q_name in (("ip", "qp"), ("in", "qn")):
        i_area, i_cuts = summary(net_of(pieces, top, i_name))
        q_area, q_cuts = summary(net_of(pieces, top, q_name))
        assert i_area == q_area, f"{i_name} {i_area} against {q_name} {q_area}"
        assert i_cuts == q_cuts, f"{i_name} {i_cuts} against {q_name} {q_cuts}"


def test_unknown_option_fails():
    run = subprocess.run([sys.executable, str(SCRIPT), "--width", "3"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "unrecognized arguments" in run.stderr


def test_missing_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "x.gds")],
                         capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "PDK_ROOT" in run.stderr
    assert not (tmp_path / "x.gds").exists()
