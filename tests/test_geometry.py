import json

import klayout.db as kdb
import pytest

from lovprim.check import geometry
from lovprim.check.__main__ import main
from lovprim.primitives import CapArray, DiffPair, Mirror, Switch, TapRing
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


def draw_row(cell, layout, y, gates, strips, shifts=None, x=0, width=WIDTH, dropped=()):
    """One diffusion with a gate at every pitch, each strip and gate named by a label.

    The gates listed in dropped keep their label but lose their poly.
    """
    shifts = shifts or {}
    lefts = [x + index * PITCH + 500 + shifts.get(index, 0) for index in range(len(gates))]
    right = lefts[-1] + GATE_LENGTH + 500
    cell.shapes(layer(layout, "diff")).insert(kdb.Box(x, y, right, y + width))
    edges = [x] + [edge for left in lefts for edge in (left, left + GATE_LENGTH)] + [right]
    for index, net in enumerate(strips):
        pad(cell, layout, kdb.Box(edges[2 * index], y, edges[2 * index + 1], y + width), net)
    for index, (left, net) in enumerate(zip(lefts, gates)):
        if index not in dropped:
            cell.shapes(layer(layout, "poly")).insert(
                kdb.Box(left, y - 130, left + GATE_LENGTH, y + width + 600))
        pad(cell, layout, kdb.Box(left, y + width + 250, left + GATE_LENGTH, y + width + 600),
            net)


PAIR_GATES = ["body", "ga", "gb", "gb", "ga", "body"]
PAIR_STRIPS = ["body", "da", "s", "db", "s", "da", "body"]


def device(drain, gate, fingers):
    return {"drain": drain, "gate": gate, "source": "s", "body": "body", "fingers": fingers}


PAIR_ROW = ["dummy", "A", "B", "B", "A", "dummy"]


def intent_of(cell, groups=None, devices=None, rings=None, rows=(PAIR_ROW,)):
    return {
        "cell": cell,
        "off_rail": "body",
        "devices": devices if devices is not None else {
            "A": device("da", "ga", 2), "B": device("db", "gb", 2)},
        "groups": groups if groups is not None else [{"name": "pair", "devices": ["A", "B"]}],
        "rows": [{"index": index, "fingers": list(names)} for index, names in enumerate(rows)],
        "dummies": [],
        "rings": rings or [],
    }


def write(tmp_path, layout, intent):
    gds = tmp_path / "cell.gds"
    layout.write(str(gds))
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(intent))
    return gds, path


def pair_layout(shifts=None, gates=PAIR_GATES, strips=PAIR_STRIPS, dropped=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    draw_row(cell, layout, 0, gates, strips, shifts, dropped=dropped)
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
    rows = [PAIR_ROW, ["dummy", "C", "D", "D", "C", "dummy"]]
    gds, intent = write(tmp_path, layout, intent_of("pairs", groups, devices, rows=rows))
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


def draw_unit(cell, layout, x0, y0, top, bottom, size=(UNIT, UNIT)):
    """A capm plate over met3, and a via3 to a met4 strap that leaves the plate for a
    via3 down to a met3 pad with the top net's label."""
    plate = kdb.Box(x0, y0, x0 + size[0], y0 + size[1])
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


def cap_layout(grid=CAP_GRID, shifts=None, nets=None, sizes=None):
    """Units on a grid given from the bottom row up, a blank leaving its place empty."""
    shifts = shifts or {}
    nets = nets or {}
    sizes = sizes or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("caps")
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if label == " ":
                continue
            dx, dy = shifts.get((row, column), (0, 0))
            top, bottom = nets.get((row, column), CAP_NETS[label])
            draw_unit(cell, layout, column * UNIT_PITCH + dx, row * UNIT_PITCH + dy, top, bottom,
                      sizes.get((row, column), (UNIT, UNIT)))
    return layout


def cap_intent(grid=CAP_GRID):
    """The intent of a grid given from the bottom row up; the map asks a dummy of a blank."""
    places = {}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            places.setdefault(label, []).append([row, column])
    groups = [{"name": name, "top": f"top{name}", "bottom": f"bot{name}", "units": 2,
               "positions": places[name], "offset_um": [0.0, 0.0]} for name in "12"]
    dummies = [{"row": row, "column": column, "top": "dummy", "bottom": "dummy"}
               for row, column in places["d"]]
    names = {"1": "1", "2": "2", "d": "dummy", " ": "dummy"}
    return {"cell": "caps", "primitive": "CapArray", "groups": groups, "dummies": dummies,
            "map": [[names[label] for label in labels] for labels in reversed(grid)],
            "pitch_um": [UNIT_PITCH / 1000, UNIT_PITCH / 1000],
            "unit": {"model": sky130.MIM, "w": UNIT / 1000, "l": UNIT / 1000},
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
                        "in x, more than one grid step (0.005 um)"] + [
        f"caps: unit at ({x}, {y}) um in place (row {place}, column {place}) lies 0.006 um "
        "off its place in x, more than one grid step (0.005 um)"
        for x, y, place in (("5.006", "5.000", 1), ("9.006", "9.000", 2))]


@pytest.mark.parametrize("first, second", [(10, 20), (20, 10)])
def test_worst_capacitor_group_is_reported_first(tmp_path, first, second):
    shifts = {(1, 1): (first, 0), (2, 2): (first, 0), (1, 2): (0, second), (2, 1): (0, second)}
    gds, intent = write(tmp_path, cap_layout(shifts=shifts), cap_intent())
    problems = geometry.check(gds, intent)
    assert sum("the centroid lies at" in line for line in problems) == 2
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
    empty_x = (hole[1] * UNIT_PITCH + UNIT // 2) / 1000
    empty_y = (hole[0] * UNIT_PITCH + UNIT // 2) / 1000
    assert geometry.check(gds, intent) == [
        f"caps: place (row {hole[0]}, column {hole[1]}) at ({empty_x:.3f}, {empty_y:.3f}) um "
        "holds no unit, the map wants a dummy",
        f"caps: group 1: unit at ({x:.3f}, {y:.3f}) um has no dummy unit beyond it on the {side}"]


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


CENTRE_MOVED = [f"caps: group {name}: the centroid lies at (2.0000, 0.0000) um from the array's "
                "centre, the intent (0.0000, 0.0000) um, 2.0000 um apart in x, more than one "
                "grid step (0.005 um)" for name in "12"]


@pytest.mark.parametrize("dx, moved", [
    (-UNIT_PITCH, CENTRE_MOVED + ["caps: unit at (-3.000, 1.000) um lies off the map, in "
                                  "place (row 0, column -1) where the map has 4 rows and 4 "
                                  "columns"]),
    (UNIT_PITCH, ["caps: the layout has 11 dummy units, the intent 12"]),
])
def test_unit_moved_by_one_pitch_fails(tmp_path, dx, moved):
    gds, intent = write(tmp_path, cap_layout(shifts={(0, 0): (dx, 0)}), cap_intent())
    assert geometry.check(gds, intent) == moved + [
        "caps: place (row 0, column 0) at (1.000, 1.000) um holds no unit, the map wants a dummy"]


def test_units_swapped_with_centroids_kept_fail(tmp_path):
    nets = {(1, 1): CAP_NETS["2"], (1, 2): CAP_NETS["1"],
            (2, 1): CAP_NETS["1"], (2, 2): CAP_NETS["2"]}
    gds, intent = write(tmp_path, cap_layout(nets=nets), cap_intent())
    assert geometry.check(gds, intent) == [
        f"caps: unit at ({x}, {y}) um in place (row {row}, column {column}): the map wants a "
        f"unit of group {wanted}, found a unit of group {found}"
        for x, y, row, column, wanted, found in (("5.000", "5.000", 1, 1, 1, 2),
                                                 ("9.000", "5.000", 1, 2, 2, 1),
                                                 ("5.000", "9.000", 2, 1, 2, 1),
                                                 ("9.000", "9.000", 2, 2, 1, 2))]


@pytest.mark.parametrize("size, failing", [((1995, 2000), False), ((2005, 2000), False),
                                           ((1994, 2000), True), ((2006, 2000), True),
                                           ((2000, 1994), True), ((1500, 2000), True)])
def test_unit_size_tolerance(tmp_path, size, failing):
    gds, intent = write(tmp_path, cap_layout(sizes={(0, 0): size}), cap_intent())
    problems = geometry.check(gds, intent)
    if not failing:
        assert problems == []
        return
    x, y = size[0] / 2000, size[1] / 2000
    assert problems == [f"caps: unit at ({x:.3f}, {y:.3f}) um in place (row 0, column 0) is "
                        f"{size[0] / 1000:.3f} by {size[1] / 1000:.3f} um, the intent's unit "
                        "2.000 by 2.000 um, more than one grid step (0.005 um) apart"]


@pytest.mark.parametrize("change, message", [
    (lambda intent: intent["groups"][0].update(name="dummy"),
     r"groups\[0\] of the intent file is named 'dummy', which clashes with the label the "
     "check gives to dummy units"),
    (lambda intent: intent["groups"][1].update(name="1"),
     r"groups\[0\] and groups\[1\] of the intent file are both named '1'"),
])
def test_clashing_capacitor_name_fails(tmp_path, change, message):
    intent = cap_intent()
    change(intent)
    gds, path = write(tmp_path, cap_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


@pytest.mark.parametrize("devices, groups, message", [
    ({"A": device("da", "ga", 2), "dummy": device("db", "gb", 2)},
     [{"name": "pair", "devices": ["A"]}],
     "names a device 'dummy', which clashes with the label the check gives to dummy fingers"),
    (None, [{"name": "pair", "devices": ["A", "dummy"]}],
     r"groups\[0\] of the intent file lists a device 'dummy', which clashes"),
    (None, [{"name": "dummy", "devices": ["A", "B"]}],
     r"groups\[0\] of the intent file is named 'dummy', which clashes"),
])
def test_clashing_transistor_name_fails(tmp_path, devices, groups, message):
    gds, path = write(tmp_path, pair_layout(), intent_of("pair", groups, devices))
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


def balanced_layout(shifts):
    """Two rows whose end strips are the drains of out1 below and of out2 above."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror")
    gates = ["body", "g", "g", "g", "g", "body"]
    draw_row(cell, layout, 0, gates, ["body", "d1", "s", "d2", "s", "d1", "body"],
             {0: -shifts[0]})
    draw_row(cell, layout, 4000, gates, ["body", "d2", "s", "d1", "s", "d2", "body"],
             {0: -shifts[1]})
    return layout


def balanced_intent():
    devices = {"out1": device("d1", "g", 4), "out2": device("d2", "g", 4)}
    rows = [["dummy", "out1", "out2", "out2", "out1", "dummy"],
            ["dummy", "out2", "out1", "out1", "out2", "dummy"]]
    intent = intent_of("mirror", [{"name": "mirror", "devices": ["out1", "out2"]}], devices,
                       rows=rows)
    intent["balanced"] = [["out1", "out2"]]
    return intent


@pytest.mark.parametrize("shifts", [(0, 0), (5, 5)])
def test_equal_dummy_junctions_pass(tmp_path, shifts):
    gds, intent = write(tmp_path, balanced_layout(shifts), balanced_intent())
    assert geometry.check(gds, intent) == []


@pytest.mark.parametrize("shifts, larger, smaller", [((5, 0), "out1", "out2"),
                                                     ((0, 5), "out2", "out1")])
def test_unequal_dummy_junctions_fail(tmp_path, shifts, larger, smaller):
    gds, intent = write(tmp_path, balanced_layout(shifts), balanced_intent())
    assert geometry.check(gds, intent) == [
        f"mirror: balanced out1, out2: the dummy junctions on the drain of {larger} total "
        f"1.0050 um2, those of {smaller} 1.0000 um2, 0.0050 um2 apart, more than "
        "0.000050 um2"]


SWITCH_ROWS = (("gd", ["a", "a"], 1000), ("g", ["a", "b"], 2000), ("gd", ["b", "b"], 1000))


def switch_layout(widths=(), dropped=()):
    """The dummy on a, the switch and the dummy on b side by side, each one finger."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("switch")
    for index, (gate, strips, width) in enumerate(SWITCH_ROWS):
        draw_row(cell, layout, 0, [gate], strips, x=index * 2500,
                 width=dict(widths).get(index, width), dropped=(0,) if index in dropped else ())
    return layout


def switch_intent():
    dummies = [{"side": side, "drain": side, "gate": "gd", "source": side, "w": 1.0, "l": 0.5}
               for side in "ab"]
    return {"cell": "switch", "primitive": "Switch", "groups": [], "dummies": dummies,
            "devices": {"switch": {"drain": "a", "gate": "g", "source": "b", "body": "body",
                                   "fingers": 1, "w": 2.0, "l": 0.5}},
            "rings": []}


def test_switch_passes(tmp_path):
    gds, intent = write(tmp_path, switch_layout(), switch_intent())
    assert geometry.check(gds, intent) == []


@pytest.mark.parametrize("row, side", [(0, "a"), (2, "b")])
def test_switch_without_a_dummy_fails(tmp_path, row, side):
    gds, intent = write(tmp_path, switch_layout(dropped=(row,)), switch_intent())
    assert geometry.check(gds, intent) == [
        f"switch: the dummy on side {side} has 0 fingers with gate gd and strips {side}, "
        f"{side} in the layout, the intent one"]


@pytest.mark.parametrize("row, width, name", [(0, 1005, None), (2, 995, None),
                                              (0, 2000, "the dummy on side a"),
                                              (2, 1006, "the dummy on side b"),
                                              (2, 994, "the dummy on side b"),
                                              (1, 1994, "device switch")])
def test_switch_finger_width_tolerance(tmp_path, row, width, name):
    gds, intent = write(tmp_path, switch_layout(widths={row: width}), switch_intent())
    problems = geometry.check(gds, intent)
    if name is None:
        assert problems == []
        return
    wanted = 2.0 if row == 1 else 1.0
    assert problems == [f"switch: {name} at ({(row * 2500 + 750) / 1000:.3f}, "
                        f"{width / 2000:.3f}) um is {width / 1000:.3f} um wide, the intent "
                        f"{wanted:.3f} um, more than one grid step (0.005 um) apart"]


@pytest.mark.parametrize("dropped, end", [(0, "left"), (5, "right")])
def test_missing_end_dummy_is_the_first_message(tmp_path, capsys, dropped, end):
    gds, path = write(tmp_path, pair_layout(dropped=(dropped,)), intent_of("pair"))
    problems = geometry.check(gds, path)
    assert len(problems) > 1
    assert problems[0] == (f"pair: row 0: the dummy finger at its {end} end is missing, its "
                           "end strip is 1.500 um wide where the row's strips are 0.500 um")
    assert main(["geometry", str(gds), "--intent", str(path)]) == 1
    first = capsys.readouterr().out.splitlines()[0]
    assert first == f"geometry: fail: {problems[0]}"


@pytest.mark.parametrize("extension, failing", [(499, False), (500, True)])
def test_end_strip_tolerance(tmp_path, extension, failing):
    layout = pair_layout()
    layout.top_cell().shapes(layer(layout, "diff")).insert(kdb.Box(-extension, 0, 0, WIDTH))
    gds, path = write(tmp_path, layout, intent_of("pair"))
    problems = geometry.check(gds, path)
    if not failing:
        assert problems == []
        return
    assert problems == ["pair: row 0: the dummy finger at its left end is missing, its end "
                        "strip is 1.000 um wide where the row's strips are 0.500 um"]


@pytest.mark.parametrize("key, value, message", [
    ("map", None, "lacks 'map'"),
    ("map", "dddd", "map of the intent file is not a list of rows"),
    ("map", [["dummy"] * 4, ["dummy"] * 3, ["dummy"] * 4, ["dummy"] * 4],
     "map of the intent file is not a list of rows"),
    ("map", [["dummy"] * 4, ["dummy", "3", "1", "dummy"], ["dummy"] * 4, ["dummy"] * 4],
     r"map\[1\]\[1\] of the intent file is '3', which is neither a group's name nor 'dummy'"),
    ("pitch_um", None, "lacks 'pitch_um'"),
    ("pitch_um", [4.0], "pitch_um of the intent file is not two numbers above zero"),
    ("pitch_um", ["4", "4"], "pitch_um of the intent file is not two numbers above zero"),
    ("pitch_um", [4.0, 0], "pitch_um of the intent file is not two numbers above zero"),
    ("unit", None, "lacks 'unit'"),
    ("unit", {"model": sky130.MIM, "w": 2.0}, "unit of the intent file lacks 'l'"),
    ("unit", {"model": sky130.MIM, "w": "2", "l": 2.0}, "unit of the intent file lacks 'w'"),
    ("unit", {"w": 2.0, "l": 2.0}, "unit of the intent file lacks its model"),
    ("unit", {"model": "sky130_fd_pr__cap_mim_m4_2", "w": 2.0, "l": 2.0},
     "the unit's model sky130_fd_pr__cap_mim_m4_2 is not sky130_fd_pr__cap_mim_m3_1"),
])
def test_garbled_capacitor_placement_keys_fail(tmp_path, key, value, message):
    intent = cap_intent()
    if value is None:
        del intent[key]
    else:
        intent[key] = value
    gds, path = write(tmp_path, cap_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


@pytest.mark.parametrize("key, value, message", [
    ("balanced", None, "balanced of the intent file is not a list of lists"),
    ("balanced", ["A", "B"], r"balanced\[0\] of the intent file is not a list of two or more"),
    ("balanced", [["A"]], r"balanced\[0\] of the intent file is not a list of two or more"),
    ("balanced", [["A", "A"]], r"balanced\[0\] of the intent file is not a list of two or more"),
    ("balanced", [["A", "B"], ["A", "C"]],
     r"balanced\[1\] of the intent file names 'C', which is no device of the intent"),
    ("rows", None, "lacks 'rows'"),
    ("rows", [{"index": "0", "fingers": PAIR_ROW}], r"rows\[0\] of the intent file lacks"),
    ("rows", [{"index": 0}], r"rows\[0\] of the intent file lacks"),
])
def test_garbled_balanced_or_rows_fail(tmp_path, key, value, message):
    intent = intent_of("pair")
    if key == "rows" and value is None:
        del intent["rows"]
    else:
        intent[key] = value
    gds, path = write(tmp_path, pair_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


@pytest.mark.parametrize("field, value, message", [
    ("w", None, r"lacks 'w' in dummies\[0\]"),
    ("side", None, r"lacks 'side' in dummies\[0\]"),
    ("w", "1", r"lacks 'w' in dummies\[0\]"),
])
def test_garbled_switch_dummy_fails(tmp_path, field, value, message):
    intent = switch_intent()
    if value is None:
        del intent["dummies"][0][field]
    else:
        intent["dummies"][0][field] = value
    gds, path = write(tmp_path, switch_layout(), intent)
    with pytest.raises(geometry.GeometryError, match=message):
        geometry.check(gds, path)


def without_poly_at(cell, x):
    """The cell's drawing with the poly of the finger whose centre is at x um removed."""
    canvas = cell.draw()
    layout = canvas.layout
    top = layout.top_cell()
    diffusion = kdb.Region(top.begin_shapes_rec(layer(layout, "diff")))
    shapes = top.shapes(layer(layout, "poly"))
    removed = [shape for shape in shapes.each()
               if shape.bbox().center().x == round(x * 1000)
               and not (kdb.Region(shape.bbox()) & diffusion).is_empty()]
    assert len(removed) == 1
    shapes.erase(removed[0])
    return layout


@pytest.mark.parametrize("cell, x, side", [
    (Switch("nfet", 4, 0.5), 1.425, "a"),
    (Switch("nfet", 4, 0.5), 4.145, "b"),
    (Switch("pfet", 2, 0.5), 1.495, "a"),
    (Switch("nfet", 1, 0.5), 4.145, "b"),
])
def test_drawn_switch_without_a_dummy_poly_fails(tmp_path, cell, x, side):
    gds, intent = write(tmp_path, without_poly_at(cell, x), cell.intent())
    problems = geometry.check(gds, intent)
    assert problems and problems[0].startswith(f"{cell.name}: the dummy on side {side} has 0 "
                                               "fingers")


def test_drawn_mirror_without_its_end_dummy_poly_names_the_dummy_first(tmp_path):
    cell = Mirror("nfet", 2, 1, "1:4", 2)
    gds, intent = write(tmp_path, without_poly_at(cell, 2.125), cell.intent())
    problems = geometry.check(gds, intent)
    assert problems[0].startswith(f"{cell.name}: row 0: the dummy finger at its left end is "
                                  "missing")


SOURCE_PADS = (2250, 4250)


def probed_pair(probe_at=None, label=None):
    """The pair with its two source strips joined on met2 and named by a probe text alone.

    label puts a met2 label of that name on the source's met2 as well.
    """
    layout = pair_layout()
    cell = layout.top_cell()
    labels = cell.shapes(layer(layout, "li1", "label"))
    for shape in [shape for shape in labels.each() if shape.text.string == "s"]:
        labels.erase(shape)
    for x in SOURCE_PADS:
        cell.shapes(layer(layout, "mcon")).insert(kdb.Box(x - 85, 415, x + 85, 585))
        cell.shapes(layer(layout, "met1")).insert(kdb.Box(x - 150, 100, x + 150, 900))
        cell.shapes(layer(layout, "via1")).insert(kdb.Box(x - 75, 425, x + 75, 575))
    cell.shapes(layer(layout, "met2")).insert(kdb.Box(SOURCE_PADS[0] - 200, 400,
                                                      SOURCE_PADS[1] + 200, 600))
    if label is not None:
        cell.shapes(layer(layout, "met2", "label")).insert(kdb.Text(label, kdb.Trans(3250, 500)))
    x, y = probe_at or (3250, 500)
    cell.shapes(layout.layer(*sky130.PROBE)).insert(kdb.Text("s", kdb.Trans(x, y)))
    return layout


def probed_intent():
    intent = intent_of("pair")
    intent["probes"] = ["s"]
    return intent


def test_probe_text_on_met2_names_an_inner_net(tmp_path):
    gds, path = write(tmp_path, probed_pair(), probed_intent())
    assert geometry.check(gds, path) == []


def test_probe_text_over_met1_only_names_no_net(tmp_path):
    gds, path = write(tmp_path, probed_pair(probe_at=(SOURCE_PADS[0], 200)), probed_intent())
    problems = geometry.check(gds, path)
    assert problems[0] == ("pair: probe s: the text at (2.250, 0.200) um lies on no met2, "
                           "so it names no net")
    assert sum("belongs to no device" in line for line in problems) == 4
    assert "pair: device A has 0 fingers in the layout, the intent 2" in problems


def test_probe_text_on_a_labelled_net_fails(tmp_path):
    gds, path = write(tmp_path, probed_pair(label="body"), probed_intent())
    problems = geometry.check(gds, path)
    assert problems[0] == ("pair: probe s: the text at (3.250, 0.500) um lies on met2 of net "
                           "body,s, which another text also names")
    assert any("belongs to no device" in line for line in problems)


def test_listed_probe_without_its_text_fails(tmp_path):
    gds, path = write(tmp_path, pair_layout(), probed_intent())
    assert geometry.check(gds, path) == ["pair: probe s: no probe text names the net"]


@pytest.mark.parametrize("value", ["s", None, [1], [""], [["s"]]])
def test_garbled_probes_fail(tmp_path, value):
    intent = probed_intent()
    intent["probes"] = value
    gds, path = write(tmp_path, probed_pair(), intent)
    with pytest.raises(geometry.GeometryError,
                       match="probes of the intent file is not a list of net names"):
        geometry.check(gds, path)
