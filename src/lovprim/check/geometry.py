import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lovprim import tech as technologies

CONDUCTORS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2",
              "via2", "met3", "via3", "met4", "capm")
STACK = (("strips", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"),
         ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "met3_via3"), ("met3_via3", "met4"),
         ("capm", "capm_via3"), ("capm_via3", "met4"))
LABELLED = ("li1", "met1", "met2", "met3", "met4")
CAPACITOR_LAYERS = {"capm", "met3", "via3", "met4"}
SIDES = (("left", 0, -1), ("right", 0, 1), ("bottom", 1, -1), ("top", 1, 1))


class GeometryError(Exception):
    """The check cannot run: a file, cell, layer or key is missing or unreadable."""


@dataclass(frozen=True)
class Finger:
    gate: str
    left: str
    right: str
    box: kdb.Box
    row: int

    @property
    def area(self):
        return self.box.area()


@dataclass(frozen=True)
class Unit:
    top: str
    bottom: str
    box: kdb.Box
    area: int

    @property
    def centre(self):
        return ((self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2)


def load_intent(path):
    path = Path(path)
    try:
        intent = json.loads(path.read_text())
    except FileNotFoundError:
        raise GeometryError(f"{path}: no such intent file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GeometryError(f"{path}: cannot read the intent file: {error}") from None
    if not isinstance(intent, dict):
        raise GeometryError(f"{path}: the intent file is not a JSON object")
    for key, kind in (("cell", str), ("groups", list), ("rings", list),
                      ("devices", dict), ("dummies", list)):
        if not isinstance(intent.get(key, {} if key == "devices" else None), kind):
            raise GeometryError(f"{path}: the intent file lacks {key!r}")
    return intent


RING_FIELDS = (("name", str), ("net", str), ("layers", list), ("guards", list))
CAPACITOR_FIELDS = {
    "groups": (("name", str), ("top", str), ("bottom", str), ("units", int),
               ("offset_um", list)),
    "dummies": (("top", str), ("bottom", str)),
    "rings": RING_FIELDS,
}
TRANSISTOR_FIELDS = {
    "devices": (("drain", str), ("gate", str), ("source", str), ("fingers", int)),
    "groups": (("name", str), ("devices", list)),
    "dummies": (("drain", str), ("gate", str), ("source", str)),
    "rings": RING_FIELDS,
}


def check_intent_fields(intent, path, fields):
    """Refuse an intent whose devices, groups, dummies or rings lack a key the check reads."""
    for key, needed in fields.items():
        entries = intent.get(key, {} if key == "devices" else [])
        named = entries.items() if isinstance(entries, dict) else enumerate(entries)
        for index, entry in named:
            if not isinstance(entry, dict):
                raise GeometryError(f"{path}: {key}[{index}] of the intent file is not "
                                    "a JSON object")
            for name, kind in needed:
                value = entry.get(name)
                if not isinstance(value, kind) or isinstance(value, bool):
                    raise GeometryError(f"{path}: the intent file lacks {name!r} in "
                                        f"{key}[{index}]")
    if fields is not CAPACITOR_FIELDS:
        return
    for index, group in enumerate(intent["groups"]):
        offset = group["offset_um"]
        if len(offset) != 2 or not all(isinstance(value, (int, float))
                                       and not isinstance(value, bool) for value in offset):
            raise GeometryError(f"{path}: offset_um in groups[{index}] of the intent file "
                                "is not two numbers")


def load_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: cannot read the GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GeometryError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise GeometryError(f"{path}: cell {cell_name} is empty")
    return layout, cell


class Extraction:
    """Nets of the drawn cell, named by their labels, and the gate fingers on them."""

    def __init__(self, layout, cell, tech):
        self.cell = cell
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        self.present = set()
        for name in CONDUCTORS:
            index = layout.find_layer(*tech.LAYERS[name])
            if index is None:
                self.layers[name] = self.l2n.make_layer(name)
                continue
            self.layers[name] = self.l2n.make_layer(index, name)
            if not cell.begin_shapes_rec(index).at_end():
                self.present.add(name)

        # diffusion less poly, so that a gate does not join its source and drain
        self.gates = self.layers["poly"] & self.layers["diff"]
        self.layers["strips"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["strips"], "strips")

        # Split via3 at the capm edge: a cut over capm lands on the top plate and
        # never on the met3 bottom plate that lies under both.
        self.layers["capm_via3"] = self.layers["via3"] & self.layers["capm"]
        self.layers["met3_via3"] = self.layers["via3"] - self.layers["capm"]
        self.l2n.register(self.layers["capm_via3"], "capm_via3")
        self.l2n.register(self.layers["met3_via3"], "met3_via3")

        for name in self.layers:
            if name not in ("diff", "via3"):
                self.l2n.connect(self.layers[name])
        for lower, upper in STACK:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name in LABELLED:
            index = layout.find_layer(*tech.LABELS[name])
            if index is not None:
                self.l2n.connect(self.layers[name],
                                 self.l2n.make_text_layer(index, f"{name}_label"))
        self.l2n.extract_netlist()

    def net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.name or f"unnamed {net.cluster_id}"

    def fingers(self):
        """Every gate finger with the nets of its poly and of the strips either side."""
        rows = list(self.layers["diff"].merged().each())
        found = []
        for polygon in self.gates.merged().each():
            box = polygon.bbox()
            middle = box.center()
            row = next((index for index, outline in enumerate(rows)
                        if outline.inside(middle)), -1)
            found.append(Finger(
                gate=self.net("poly", middle),
                left=self.net("strips", kdb.Point(box.left - 1, middle.y)),
                right=self.net("strips", kdb.Point(box.right + 1, middle.y)),
                box=box, row=row))
        return sorted(found, key=lambda finger: (finger.row, finger.box.left))

    def units(self):
        """Every MIM unit, one merged capm polygon, with the nets of its two plates."""
        found = []
        for polygon in self.layers["capm"].merged().each():
            inside = polygon.decompose_trapezoids()[0].bbox().center()
            found.append(Unit(top=self.net("capm", inside), bottom=self.net("met3", inside),
                              box=polygon.bbox(), area=polygon.area()))
        return sorted(found, key=lambda unit: (unit.box.bottom, unit.box.left))

    def net_region(self, net_name, layer):
        circuit = self.l2n.netlist().circuit_by_name(self.cell.name)
        region = kdb.Region()
        for net in circuit.each_net():
            if net.name == net_name:
                region += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged()


def classify(finger, devices, dummies, off_rail):
    """The intent's device that a finger belongs to, by its gate and its two strips."""
    strips = {finger.left, finger.right}
    for name, device in devices.items():
        if finger.gate == device["gate"] and strips == {device["drain"], device["source"]}:
            return name
    if off_rail is not None and finger.gate == off_rail:
        return "dummy"
    for dummy in dummies:
        if finger.gate == dummy["gate"] and strips == {dummy["drain"], dummy["source"]}:
            return "dummy"
    return None


def centroid(fingers):
    area = sum(finger.area for finger in fingers)
    x = sum(finger.area * finger.box.center().x for finger in fingers) / area
    y = sum(finger.area * finger.box.center().y for finger in fingers) / area
    return x, y


def check_groups(cell, intent, owned, grid):
    """Centroid errors of every matched group, the worst group's first."""
    problems = []
    for group in intent["groups"]:
        places = {}
        for name in group["devices"]:
            fingers = [finger for finger, owner in owned if owner == name]
            if not fingers:
                problems.append((float("inf"), f"{cell}: group {group['name']}: "
                                 f"device {name} has no finger in the layout"))
                continue
            places[name] = centroid(fingers)
        names = list(places)
        worst = (0.0, None)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                for axis, label in ((0, "x"), (1, "y")):
                    error = abs(places[first][axis] - places[second][axis])
                    if error > worst[0]:
                        worst = (error, (first, second, label))
        if worst[0] > grid + 1e-6:
            first, second, label = worst[1]
            problems.append((worst[0], f"{cell}: group {group['name']}: the centroids of "
                             f"{first} and {second} differ by {worst[0] / 1000:.4f} um in "
                             f"{label}, more than one grid step ({grid / 1000:.3f} um)"))
    return [message for _, message in sorted(problems, key=lambda item: -item[0])]


def check_dummies(cell, intent, owned):
    problems = []
    for group in intent["groups"]:
        members = set(group["devices"])
        rows = sorted({finger.row for finger, owner in owned if owner in members})
        for row in rows:
            line = [(finger, owner) for finger, owner in owned if finger.row == row]
            for end, (finger, owner) in (("left", line[0]), ("right", line[-1])):
                if owner != "dummy":
                    problems.append(f"{cell}: group {group['name']}: row {row} has no dummy "
                                    f"finger at its {end} end, its outermost finger is "
                                    f"{owner or 'unknown'} with gate {finger.gate}")
    return problems


def check_rings(cell, intent, owned, extraction):
    problems = []
    for ring in intent["rings"]:
        hole = None
        for layer in ring["layers"]:
            region = extraction.net_region(ring["net"], layer)
            if region.is_empty():
                problems.append(f"{cell}: ring {ring['name']}: no {layer} on net "
                                f"{ring['net']}")
                continue
            outer = max(region.each(), key=lambda polygon: polygon.bbox().area())
            if layer == "tap" and region.count() != 1:
                problems.append(f"{cell}: ring {ring['name']}: merged tap is "
                                f"{region.count()} polygons, not one")
            if outer.holes() != 1:
                problems.append(f"{cell}: ring {ring['name']}: merged {layer} has "
                                f"{outer.holes()} holes, not one")
                continue
            inside = kdb.Region(kdb.Polygon(list(outer.each_point_hole(0))))
            hole = inside if hole is None else hole & inside
        if hole is None:
            continue
        for finger, owner in owned:
            if owner in ring["guards"] and not kdb.Region(finger.box).inside(hole).count():
                problems.append(f"{cell}: ring {ring['name']}: finger of {owner} at "
                                f"({finger.box.center().x / 1000:.3f}, "
                                f"{finger.box.center().y / 1000:.3f}) um lies outside "
                                "the ring's hole")
    return problems


def classify_unit(unit, groups, dummies):
    """The intent's group that a unit belongs to, by the nets of its top and bottom plate."""
    plates = (unit.top, unit.bottom)
    for group in groups:
        if plates == (group["top"], group["bottom"]):
            return group["name"]
    for dummy in dummies:
        if plates == (dummy["top"], dummy["bottom"]):
            return "dummy"
    return None


def unit_centroid(units):
    area = sum(unit.area for unit in units)
    x = sum(unit.area * unit.centre[0] for unit in units) / area
    y = sum(unit.area * unit.centre[1] for unit in units) / area
    return x, y


def check_offsets(cell, intent, owned, step, dbu):
    """Each group's centroid offset from the array's centre against the intent's, worst first."""
    outline = kdb.Box()
    for unit, _ in owned:
        outline += unit.box
    centre = ((outline.left + outline.right) / 2, (outline.bottom + outline.top) / 2)
    problems = []
    for group in intent["groups"]:
        units = [unit for unit, owner in owned if owner == group["name"]]
        if not units:
            continue
        place = unit_centroid(units)
        drawn = [(place[axis] - centre[axis]) * dbu for axis in (0, 1)]
        wanted = group["offset_um"]
        error, label = max((abs(drawn[axis] - wanted[axis]), label)
                           for axis, label in ((0, "x"), (1, "y")))
        if error > step + 1e-9:
            problems.append((error, f"{cell}: group {group['name']}: the centroid lies at "
                             f"({drawn[0]:.4f}, {drawn[1]:.4f}) um from the array's centre, "
                             f"the intent ({wanted[0]:.4f}, {wanted[1]:.4f}) um, "
                             f"{error:.4f} um apart in {label}, more than one grid step "
                             f"({step:.3f} um)"))
    return [message for _, message in sorted(problems, key=lambda item: -item[0])]


def beyond(unit, other, axis, sign):
    """Whether other lies on the line through unit's centre along axis, on sign's side."""
    across = 1 - axis
    low, high = ((other.box.left, other.box.right) if across == 0
                 else (other.box.bottom, other.box.top))
    return (low < unit.centre[across] < high
            and sign * (other.centre[axis] - unit.centre[axis]) > 0)


def check_dummy_ring(cell, intent, owned, dbu):
    """Group units with no dummy beyond them on a side, the outermost of each line only."""
    problems = []
    names = {group["name"] for group in intent["groups"]}
    for unit, owner in owned:
        if owner not in names:
            continue
        for side, axis, sign in SIDES:
            outer = {other_owner for other, other_owner in owned
                     if beyond(unit, other, axis, sign)}
            if "dummy" not in outer and not outer & names:
                problems.append(f"{cell}: group {owner}: unit at "
                                f"({unit.centre[0] * dbu:.3f}, {unit.centre[1] * dbu:.3f}) um "
                                f"has no dummy unit beyond it on the {side}")
    return problems


def check_capacitors(intent, extraction, step, dbu):
    cell = intent["cell"]
    owned = []
    problems = []
    for unit in extraction.units():
        owner = classify_unit(unit, intent["groups"], intent["dummies"])
        owned.append((unit, owner))
        if owner is None:
            problems.append(f"{cell}: unit at ({unit.centre[0] * dbu:.3f}, "
                            f"{unit.centre[1] * dbu:.3f}) um with top {unit.top} and "
                            f"bottom {unit.bottom} belongs to no group or dummy")
    for group in intent["groups"]:
        count = sum(1 for _, owner in owned if owner == group["name"])
        if count != group["units"]:
            problems.append(f"{cell}: group {group['name']} has {count} units in the "
                            f"layout, the intent {group['units']}")
    count = sum(1 for _, owner in owned if owner == "dummy")
    if count != len(intent["dummies"]):
        problems.append(f"{cell}: the layout has {count} dummy units, the intent "
                        f"{len(intent['dummies'])}")

    problems += check_offsets(cell, intent, owned, step, dbu)
    problems += check_dummy_ring(cell, intent, owned, dbu)
    problems += check_rings(cell, intent, owned, extraction)
    return problems


def check(gds, intent_path):
    """Problems found in one cell, as messages; an empty list is a pass."""
    intent = load_intent(intent_path)
    capacitor = intent.get("primitive") == "CapArray"
    check_intent_fields(intent, intent_path,
                        CAPACITOR_FIELDS if capacitor else TRANSISTOR_FIELDS)
    try:
        tech = technologies.load(intent.get("kit", "sky130"))
    except technologies.UnknownTechnology as error:
        raise GeometryError(f"{intent_path}: {error}") from None
    layout, cell = load_layout(gds, intent["cell"])
    extraction = Extraction(layout, cell, tech)
    needed = set()
    if intent.get("devices"):
        needed |= {"diff", "poly", "licon", "li1"}
    if capacitor:
        needed |= CAPACITOR_LAYERS
    for ring in intent["rings"]:
        needed |= set(ring["layers"])
    missing = sorted(needed - extraction.present)
    if missing:
        raise GeometryError(f"{gds}: cell {intent['cell']} has no shape on "
                            f"{', '.join(missing)}")

    if capacitor:
        return check_capacitors(intent, extraction, tech.GRID_UM, layout.dbu)

    devices = intent.get("devices", {})
    if intent["groups"] and not devices:
        raise GeometryError(f"{intent_path}: the intent file names groups but no devices")
    dummies = intent["dummies"]
    owned = []
    problems = []
    for finger in extraction.fingers():
        owner = classify(finger, devices, dummies, intent.get("off_rail"))
        owned.append((finger, owner))
        if owner is None:
            problems.append(f"{intent['cell']}: finger at ({finger.box.center().x / 1000:.3f},"
                            f" {finger.box.center().y / 1000:.3f}) um with gate {finger.gate} "
                            f"and strips {finger.left}, {finger.right} belongs to no device")
    for name, device in devices.items():
        count = sum(1 for _, owner in owned if owner == name)
        if count != device["fingers"]:
            problems.append(f"{intent['cell']}: device {name} has {count} fingers in the "
                            f"layout, the intent {device['fingers']}")

    grid = round(tech.GRID_UM / tech.DBU_UM)
    problems += check_groups(intent["cell"], intent, owned, grid)
    problems += check_dummies(intent["cell"], intent, owned)
    problems += check_rings(intent["cell"], intent, owned, extraction)
    return problems
