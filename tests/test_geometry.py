import json

import klayout.db as kdb
import pytest

from lovprim.check import geometry
from lovprim.check.__main__ import main
from lovprim.primitives import CapArray, DiffPair, TapRing
from lovprim.tech import sky130

GATE_LENGTH = 500
WIDTH = 1000
PITCH = 1000


def layer(layout, name, kind="drawing"):
    table = {"drawing": sky130.LAYERS, "label": sky130.LABELS}[kind]
    return layout.layer(*table[name])


def pad(cell, layout, box, net):
    """A contact with li1 over it and the net's label on the li1."""
    cut = kdb.Box(box.center().x - 85, box.center().y - 85,
                  box.center().x + 85, box.center().y + 85)
    cell.shapes(layer(layout, "licon")).insert(cut)
    cell.shapes(layer(layout, "li1")).insert(cut.enlarged(80, 80))
    cell.shapes(layer(layout, "li1", "label")).insert(kdb.Text(net, kdb.Trans(cut.center())))


def draw_row(cell, layout, y, gates, strips, shifts=None):
    """One diffusion with a gate at every pitch, each strip and gate named by a label."""
    shifts = shifts or {}
    lefts = [index * PITCH + 500 + shifts.get(index, 0) for index in range(len(gates))]
    right = lefts[-1] + GATE_LENGTH + 500
    cell.shapes(layer(layout, "diff")).insert(kdb.Box(0, y, right, y + WIDTH))
    edges = [0] + [edge for left in lefts for edge in (left, left + GATE_LENGTH)] + [right]
    for index, net in enumerate(strips):
        pad(cell, layout, kdb.Box(edges[2 * index], y, edges[2 * index + 1], y + WIDTH), net)
    for left, net in zip(lefts, gates):
        cell.shapes(layer(layout, "poly")).insert(
            kdb.Box(left, y - 130, left + GATE_LENGTH, y + WIDTH + 600))
        pad(cell, layout, kdb.Box(left, y + WIDTH + 250, left + GATE_LENGTH, y + WIDTH + 600),
            net)


PAIR_GATES = ["body", "ga", "gb", "gb", "ga", "body"]
PAIR_STRIPS = ["body", "da", "s", "db", "s", "da", "body"]


def device(drain, gate, fingers):
    return {"drain": drain, "gate": gate, "source": "s", "body": "body", "fingers": fingers}


def intent_of(cell, groups=None, devices=None, rings=None):
    return {
        "cell": cell,
        "off_rail": "body",
        "devices": devices if devices is not None else {
            "A": device("da", "ga", 2), "B": device("db", "gb", 2)},
        "groups": groups if groups is not None else [{"name": "pair", "devices": ["A", "B"]}],
        "dummies": [],
        "rings": rings or [],
    }


def write(tmp_path, layout, intent):
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(intent))
    return gds, path


def pair_layout(shifts=None, gates=PAIR_GATES, strips=PAIR_STRIPS):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    draw_row(cell, layout, 0, gates, strips, shifts)
    return layout


def test_centroids_exactly_one_grid_step_apart_pass(tmp_path):
    gds, intent = write(tmp_path, pair_layout({2: 5, 3: 5}), intent_of("pair"))
    assert geometry.check(gds, intent) == []


def test_centroids_one_grid_step_past_the_tolerance_fail(tmp_path):
    gds, intent = write(tmp_path, pair_layout({2: 10, 3: 10}), intent_of("pair"))
    problems = geometry.check(gds, intent)
    assert len(problems) == 1
    assert "pair: group pair: the centroids of A and B differ by 0.0100 um in x" in problems[0]


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_worst_group_is_reported_first(tmp_path, first, second):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pairs")
    draw_row(cell, layout, 0, PAIR_GATES, PAIR_STRIPS, {2: first, 3: first})
    draw_row(cell, layout, 4000, ["body", "gc", "gd", "gd", "gc", "body"],
             ["body", "dc", "s", "dd", "s", "dc", "body"], {2: second, 3: second})
    devices = {"A": device("da", "ga", 2), "B": device("db", "gb", 2),
               "C": device("dc", "gc", 2), "D": device("dd", "gd", 2)}
    groups = [{"name": "one", "devices": ["A", "B"]}, {"name": "two", "devices": ["C", "D"]}]
    gds, intent = write(tmp_path, layout, intent_of("pairs", groups, devices))
    problems = geometry.check(gds, intent)
    assert len(problems) == 2
    worst = "one" if first > second else "two"
    assert f"group {worst}: " in problems[0]
    assert f"by {max(first, second) / 1000:.4f} um" in problems[0]


def test_row_without_its_end_dummy_fails(tmp_path):
    layout = pair_layout(gates=PAIR_GATES[:-1], strips=PAIR_STRIPS[:-1])
    gds, intent = write(tmp_path, layout, intent_of("pair"))
    problems = geometry.check(gds, intent)
    assert problems == ["pair: group pair: row 0 has no dummy finger at its right end, "
                        "its outermost finger is A with gate ga"]


def ring_layout(cut=None):
    canvas = TapRing(5, 5).draw()
    layout = canvas.layout
    if cut is not None:
        for name in ("tap", "li1", "met1", "licon", "mcon"):
            index = layer(layout, name)
            region = kdb.Region(canvas.cell.shapes(index)) - kdb.Region(cut)
            canvas.cell.shapes(index).clear()
            canvas.cell.shapes(index).insert(region)
    return layout, canvas.cell


def ring_intent(cell, guards=()):
    return {"cell": cell.name, "groups": [], "dummies": [], "devices": {},
            "off_rail": "body",
            "rings": [{"name": "ring", "net": "vss", "layers": ["tap", "li1", "met1"],
                       "guards": list(guards)}]}


def test_closed_ring_passes(tmp_path):
    layout, cell = ring_layout()
    gds, intent = write(tmp_path, layout, ring_intent(cell))
    assert geometry.check(gds, intent) == []


def test_ring_with_a_side_cut_fails(tmp_path):
    layout, cell = ring_layout(kdb.Box(2000, 5000, 4000, 7000))
    gds, intent = write(tmp_path, layout, ring_intent(cell))
    problems = geometry.check(gds, intent)
    assert any("ring ring: merged tap has 0 holes, not one" in line for line in problems)
    assert any("merged met1 has 0 holes" in line for line in problems)


def test_ring_with_a_gap_of_one_grid_step_fails(tmp_path):
    layout, cell = ring_layout(kdb.Box(3000, 5000, 3005, 7000))
    gds, intent = write(tmp_path, layout, ring_intent(cell))
    problems = geometry.check(gds, intent)
    for name in ("tap", "li1", "met1"):
        assert any(f"merged {name} has 0 holes" in line for line in problems), name


def test_device_outside_its_ring_fails(tmp_path):
    layout, cell = ring_layout()
    row = layout.create_cell("row")
    draw_row(row, layout, 0, PAIR_GATES, PAIR_STRIPS)
    cell.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(8000, 0)))
    intent = ring_intent(cell, guards=["A"])
    intent["devices"] = {"A": device("da", "ga", 2), "B": device("db", "gb", 2)}
    gds, path = write(tmp_path, layout, intent)
    problems = geometry.check(gds, path)
    assert len(problems) == 2
    assert all("lies outside the ring's hole" in line for line in problems)


def test_pair_cell_of_the_library_passes(tmp_path):
    pair = DiffPair("nfet", 2, 1, 4)
    canvas = pair.draw()
    gds, intent = write(tmp_path, canvas.layout, pair.intent())
    assert geometry.check(gds, intent) == []


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(intent_of("pair")))
    with pytest.raises(geometry.GeometryError, match="no such GDS file"):
        geometry.check(tmp_path / "absent.gds", path)


def test_garbled_intent_fails(tmp_path):
    gds, path = write(tmp_path, pair_layout(), intent_of("pair"))
    path.write_text('{"cell": "pair", "groups": [')
    with pytest.raises(geometry.GeometryError, match="cannot read the intent file"):
        geometry.check(gds, path)
    path.write_text('{"cell": "pair", "groups": []}')
    with pytest.raises(geometry.GeometryError, match="lacks 'rings'"):
        geometry.check(gds, path)


def test_empty_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("pair")
    gds, path = write(tmp_path, layout, intent_of("pair"))
    with pytest.raises(geometry.GeometryError, match="cell pair is empty"):
        geometry.check(gds, path)


def test_missing_cell_and_layer_fail(tmp_path):
    gds, path = write(tmp_path, pair_layout(), intent_of("other"))
    with pytest.raises(geometry.GeometryError, match="no cell other"):
        geometry.check(gds, path)
    layout, cell = ring_layout()
    layout.delete_layer(layer(layout, "met1"))
    gds, path = write(tmp_path, layout, ring_intent(cell))
    with pytest.raises(geometry.GeometryError, match="has no shape on met1"):
        geometry.check(gds, path)


def test_command_exit_status(tmp_path, capsys):
    gds, path = write(tmp_path, pair_layout({2: 10, 3: 10}), intent_of("pair"))
    assert main(["geometry", str(gds), "--intent", str(path)]) == 1
    assert "geometry: fail: pair: group pair" in capsys.readouterr().out
    gds, path = write(tmp_path, pair_layout(), intent_of("pair"))
    assert main(["geometry", str(gds), "--intent", str(path)]) == 0
    assert main(["geometry", str(tmp_path / "absent.gds"), "--intent", str(path)]) == 1
    assert "no such GDS file" in capsys.readouterr().err


UNIT = 2000
UNIT_PITCH = 4000
CAP_GRID = ("dddd", "d12d", "d21d", "dddd")
CAP_NETS = {"1": ("top1", "bot1"), "2": ("top2", "bot2"), "d": ("dummy", "dummy")}


def draw_unit(cell, layout, x0, y0, top, bottom):
    """A capm plate over met3, and a via3 to a met4 strap that leaves the plate for a
    via3 down to a met3 pad with the top net's label."""
    plate = kdb.Box(x0, y0, x0 + UNIT, y0 + UNIT)
    middle = plate.center()
    pad = kdb.Box(x0 - 1000, middle.y - 150, x0 - 600, middle.y + 150)
    cell.shapes(layer(layout, "capm")).insert(plate)
    cell.shapes(layer(layout, "met3")).insert(plate.enlarged(140, 140))
    cell.shapes(layer(layout, "met3")).insert(pad)
    cell.shapes(layer(layout, "via3")).insert(kdb.Box(middle, middle).enlarged(100, 100))
    cell.shapes(layer(layout, "via3")).insert(pad.enlarged(-100, -50))
    cell.shapes(layer(layout, "met4")).insert(
        kdb.Box(pad.left, pad.bottom, middle.x + 150, pad.top))
    cell.shapes(layer(layout, "met3", "label")).insert(
        kdb.Text(bottom, kdb.Trans(middle.x, y0 - 70)))
    cell.shapes(layer(layout, "met3", "label")).insert(kdb.Text(top, kdb.Trans(pad.center())))


def cap_layout(grid=CAP_GRID, shifts=None, nets=None):
    """Units on a grid given from the bottom row up, a blank leaving its place empty."""
    shifts = shifts or {}
    nets = nets or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("caps")
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if label == " ":
                continue
            dx, dy = shifts.get((row, column), (0, 0))
            top, bottom = nets.get((row, column), CAP_NETS[label])
            draw_unit(cell, layout, column * UNIT_PITCH + dx, row * UNIT_PITCH + dy, top, bottom)
    return layout


def cap_intent(grid=CAP_GRID):
    places = {}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            places.setdefault(label, []).append([row, column])
    groups = [{"name": name, "top": f"top{name}", "bottom": f"bot{name}", "units": 2,
               "positions": places[name], "offset_um": [0.0, 0.0]} for name in "12"]
    dummies = [{"row": row, "column": column, "top": "dummy", "bottom": "dummy"}
               for row, column in places["d"]]
    return {"cell": "caps", "primitive": "CapArray", "groups": groups, "dummies": dummies,
            "rings": []}


def test_capacitor_array_passes(tmp_path):
    gds, intent = write(tmp_path, cap_layout(), cap_intent())
    assert geometry.check(gds, intent) == []


@pytest.mark.parametrize("shift, failing", [(4, False), (5, False), (6, True)])
def test_capacitor_centroid_tolerance(tmp_path, shift, failing):
    shifts = {(1, 1): (shift, 0), (2, 2): (shift, 0)}
    gds, intent = write(tmp_path, cap_layout(shifts=shifts), cap_intent())
    problems = geometry.check(gds, intent)
    if not failing:
        assert problems == []
        return
    assert problems == ["caps: group 1: the centroid lies at (0.0060, 0.0000) um from the "
                        "array's centre, the intent (0.0000, 0.0000) um, 0.0060 um apart "
                        "in x, more than one grid step (0.005 um)"]


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_worst_capacitor_group_is_reported_first(tmp_path, first, second):
    shifts = {(1, 1): (first, 0), (2, 2): (first, 0), (1, 2): (0, second), (2, 1): (0, second)}
    gds, intent = write(tmp_path, cap_layout(shifts=shifts), cap_intent())
    problems = geometry.check(gds, intent)
    assert len(problems) == 2
    worst, axis = ("1", "x") if first > second else ("2", "y")
    assert problems[0].startswith(f"caps: group {worst}: ")
    assert f"{max(first, second) / 1000:.4f} um apart in {axis}" in problems[0]


def test_unit_on_a_wrong_net_fails(tmp_path):
    layout = cap_layout(nets={(1, 1): ("top1", "bot2")})
    gds, intent = write(tmp_path, layout, cap_intent())
    problems = geometry.check(gds, intent)
    assert problems[0] == ("caps: unit at (5.000, 5.000) um with top top1 and bottom bot2 "
                           "belongs to no group or dummy")
    assert "caps: group 1 has 1 units in the layout, the intent 2" in problems


def test_dummy_on_a_group_net_fails(tmp_path):
    layout = cap_layout(nets={(0, 0): ("dummy", "bot1")})
    gds, intent = write(tmp_path, layout, cap_intent())
    assert geometry.check(gds, intent) == [
        "caps: unit at (1.000, 1.000) um with top dummy and bottom bot1 belongs to no group "
        "or dummy", "caps: the layout has 11 dummy units, the intent 12"]


def test_wrong_unit_count_fails(tmp_path):
    intent = cap_intent()
    intent["groups"][0]["units"] = 3
    gds, path = write(tmp_path, cap_layout(), intent)
    assert geometry.check(gds, path) == ["caps: group 1 has 2 units in the layout, the intent 3"]


@pytest.mark.parametrize("hole, unit, side", [((1, 0), (1, 1), "left"),
                                              ((2, 3), (2, 2), "right"),
                                              ((0, 1), (1, 1), "bottom"),
                                              ((3, 2), (2, 2), "top")])
def test_unit_without_a_dummy_beyond_it_fails(tmp_path, hole, unit, side):
    grid = [list(labels) for labels in CAP_GRID]
    grid[hole[0]][hole[1]] = " "
    gds, intent = write(tmp_path, cap_layout(grid), cap_intent(grid))
    x, y = (unit[1] * UNIT_PITCH + UNIT // 2) / 1000, (unit[0] * UNIT_PITCH + UNIT // 2) / 1000
    assert geometry.check(gds, intent) == [f"caps: group 1: unit at ({x:.3f}, {y:.3f}) um "
                                           f"has no dummy unit beyond it on the {side}"]


@pytest.mark.parametrize("name", ["capm", "met3", "via3", "met4"])
def test_capacitor_layer_missing_fails(tmp_path, name):
    layout = cap_layout()
    layout.delete_layer(layer(layout, name))
    gds, path = write(tmp_path, layout, cap_intent())
    with pytest.raises(geometry.GeometryError, match=f"cell caps has no shape on {name}$"):
        geometry.check(gds, path)


@pytest.mark.parametrize("key, index, field, value, message", [
    ("groups", 0, "top", None, r"lacks 'top' in groups\[0\]"),
    ("groups", 1, "units", "2", r"lacks 'units' in groups\[1\]"),
    ("groups", 0, "offset_um", [0.0], r"offset_um in groups\[0\] .* is not two numbers"),
    ("dummies", 3, "bottom", None, r"lacks 'bottom' in dummies\[3\]"),
])
def test_garbled_capacitor_intent_fails(tmp_path, key, index, field, value, message):
    intent = cap_intent()
    intent[key][index][field] = value
    gds, path = write(tmp_path, cap_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


def test_capacitor_intent_without_its_primitive_fails(tmp_path):
    intent = cap_intent()
    del intent["primitive"]
    gds, path = write(tmp_path, cap_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=r"lacks 'devices' in groups\[0\]"):
        geometry.check(gds, path)


@pytest.mark.parametrize("field, value, message", [
    ("fingers", "2", r"lacks 'fingers' in devices\[A\]"),
    ("gate", None, r"lacks 'gate' in devices\[A\]"),
])
def test_garbled_device_of_a_transistor_intent_fails(tmp_path, field, value, message):
    intent = intent_of("pair")
    intent["devices"]["A"][field] = value
    gds, path = write(tmp_path, pair_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


def test_group_without_its_devices_fails(tmp_path):
    intent = intent_of("pair")
    del intent["groups"][0]["devices"]
    gds, path = write(tmp_path, pair_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=r"lacks 'devices' in groups\[0\]"):
        geometry.check(gds, path)


@pytest.mark.parametrize("size, groups", [(6, "4:4"), (10, "1:1:2:4")])
def test_capacitor_array_of_the_library_passes(tmp_path, size, groups):
    array = CapArray(size, size, groups)
    gds, intent = write(tmp_path, array.draw().layout, array.intent())
    assert geometry.check(gds, intent) == []
