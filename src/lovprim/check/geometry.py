import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from lovprim import tech as technologies

CONDUCTORS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2")
STACK = (("strips", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"),
         ("li1", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"))
LABELLED = ("li1", "met1", "met2")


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
        for name in self.layers:
            if name != "diff":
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


def check(gds, intent_path):
    """Problems found in one cell, as messages; an empty list is a pass."""
    intent = load_intent(intent_path)
    try:
        tech = technologies.load(intent.get("kit", "sky130"))
    except technologies.UnknownTechnology as error:
        raise GeometryError(f"{intent_path}: {error}") from None
    layout, cell = load_layout(gds, intent["cell"])
    extraction = Extraction(layout, cell, tech)
    needed = set()
    if intent.get("devices"):
        needed |= {"diff", "poly", "licon", "li1"}
    for ring in intent["rings"]:
        needed |= set(ring["layers"])
    missing = sorted(needed - extraction.present)
    if missing:
        raise GeometryError(f"{gds}: cell {intent['cell']} has no shape on "
                            f"{', '.join(missing)}")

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
