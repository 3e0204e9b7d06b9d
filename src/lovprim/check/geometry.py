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
SWITCH_FIELDS = {
    **TRANSISTOR_FIELDS,
    "devices": TRANSISTOR_FIELDS["devices"] + (("w", (int, float)),),
    "dummies": (("side", str), ("drain", str), ("gate", str), ("source", str),
                ("w", (int, float)), ("l", (int, float))),
}


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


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


def check_names(intent, path, capacitor):
    """Refuse a group or device name that the check would read as one of its own labels."""
    kind = "units" if capacitor else "fingers"
    seen = {}
    for index, group in enumerate(intent["groups"]):
        name = group["name"]
        if name == "dummy":
            raise GeometryError(f"{path}: groups[{index}] of the intent file is named 'dummy', "
                                f"which clashes with the label the check gives to dummy {kind}")
        if capacitor and name in seen:
            raise GeometryError(f"{path}: groups[{seen[name]}] and groups[{index}] of the intent "
                                f"file are both named {name!r}, and the check tells units apart "
                                "by their group's name")
        seen.setdefault(name, index)
        if not capacitor and "dummy" in group["devices"]:
            raise GeometryError(f"{path}: groups[{index}] of the intent file lists a device "
                                "'dummy', which clashes with the label the check gives to "
                                "dummy fingers")
    if not capacitor and "dummy" in intent.get("devices", {}):
        raise GeometryError(f"{path}: the intent file names a device 'dummy', which clashes "
                            "with the label the check gives to dummy fingers")


def check_capacitor_keys(intent, path):
    """Refuse a map, pitch or unit that the placement check cannot read."""
    for key in ("map", "pitch_um", "unit"):
        if key not in intent:
            raise GeometryError(f"{path}: the intent file lacks {key!r}")
    grid = intent["map"]
    if (not isinstance(grid, list) or not grid
            or not all(isinstance(labels, list) and labels for labels in grid)
            or len({len(labels) for labels in grid}) != 1):
        raise GeometryError(f"{path}: map of the intent file is not a list of rows of labels "
                            "of one length")
    names = {group["name"] for group in intent["groups"]} | {"dummy"}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if not isinstance(label, str) or label not in names:
                raise GeometryError(f"{path}: map[{row}][{column}] of the intent file is "
                                    f"{label!r}, which is neither a group's name nor 'dummy'")
    pitch = intent["pitch_um"]
    if (not isinstance(pitch, list) or len(pitch) != 2
            or not all(number(value) and value > 0 for value in pitch)):
        raise GeometryError(f"{path}: pitch_um of the intent file is not two numbers above zero")
    unit = intent["unit"]
    if not isinstance(unit, dict) or not isinstance(unit.get("model"), str):
        raise GeometryError(f"{path}: unit of the intent file lacks its model")
    for key in ("w", "l"):
        if not number(unit.get(key)) or unit[key] <= 0:
            raise GeometryError(f"{path}: unit of the intent file lacks {key!r}, a number "
                                "above zero")


def check_probe_key(intent, path):
    probes = intent.get("probes", [])
    if not isinstance(probes, list) or not all(isinstance(name, str) and name
                                               for name in probes):
        raise GeometryError(f"{path}: probes of the intent file is not a list of net names")


def check_transistor_keys(intent, path):
    """Refuse rows, balanced lists or dummy widths that the check cannot read."""
    if "rows" not in intent and intent["groups"]:
        raise GeometryError(f"{path}: the intent file lacks 'rows'")
    rows = intent.get("rows", [])
    if not isinstance(rows, list):
        raise GeometryError(f"{path}: rows of the intent file is not a list")
    for index, row in enumerate(rows):
        if (not isinstance(row, dict) or not isinstance(row.get("index"), int)
                or isinstance(row["index"], bool) or row["index"] < 0
                or not isinstance(row.get("fingers"), list)
                or not all(isinstance(name, str) for name in row["fingers"])):
            raise GeometryError(f"{path}: rows[{index}] of the intent file lacks its index or "
                                "the device names of its fingers")

    for index, dummy in enumerate(intent["dummies"]):
        if "w" in dummy and (not number(dummy["w"]) or dummy["w"] <= 0):
            raise GeometryError(f"{path}: w in dummies[{index}] of the intent file is not a "
                                "number above zero")

    if "balanced" not in intent:
        return
    balanced = intent["balanced"]
    if not isinstance(balanced, list):
        raise GeometryError(f"{path}: balanced of the intent file is not a list of lists of "
                            "device names")
    devices = intent.get("devices", {})
    for index, names in enumerate(balanced):
        if (not isinstance(names, list) or not all(isinstance(name, str) for name in names)
                or len(set(names)) < 2 or len(set(names)) != len(names)):
            raise GeometryError(f"{path}: balanced[{index}] of the intent file is not a list "
                                "of two or more different device names")
        unknown = [name for name in names if name not in devices]
        if unknown:
            raise GeometryError(f"{path}: balanced[{index}] of the intent file names "
                                f"{unknown[0]!r}, which is no device of the intent")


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

        # probe texts name inner nets, on met2 only
        self.probe_texts = []
        index = layout.find_layer(*tech.PROBE)
        if index is not None:
            self.l2n.connect(self.layers["met2"], self.l2n.make_text_layer(index, "probe"))
            for iterator in cell.begin_shapes_rec(index).each():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    self.probe_texts.append((text.string, text.trans.disp.to_p()))
        self.l2n.extract_netlist()

    def net(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return net.name or f"unnamed {net.cluster_id}"

    def probes(self):
        """Every probe text as its string, its point and the net of the met2 under it."""
        return [(string, point, self.net("met2", point))
                for string, point in self.probe_texts]

    def rows(self):
        """Every merged diffusion, from the bottom up, then from the left."""
        return sorted(self.layers["diff"].merged().each(),
                      key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

    def strips(self):
        """Every merged diffusion strip between gates."""
        return list(self.layers["strips"].merged().each())

    def fingers(self):
        """Every gate finger with the nets of its poly and of the strips either side."""
        rows = self.rows()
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


def check_probes(cell, intent, extraction, dbu):
    """Nets of the intent's probes that no probe text on met2 names."""
    problems = []
    found = extraction.probes()
    for name in intent.get("probes", []):
        texts = [(point, net) for string, point, net in found if string == name]
        if not texts:
            problems.append(f"{cell}: probe {name}: no probe text names the net")
            continue
        if any(net == name for _, net in texts):
            continue
        for point, net in texts:
            under = ("no met2, so it names no net" if net is None
                     else f"met2 of net {net}, which another text also names")
            problems.append(f"{cell}: probe {name}: the text at ({point.x * dbu:.3f}, "
                            f"{point.y * dbu:.3f}) um lies on {under}")
    return problems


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


def common(values):
    """The most frequent value, the smallest on a tie."""
    return max(sorted(set(values)), key=values.count)


def check_end_strips(cell, intent, fingers, rows, dbu):
    """Row ends of the intent whose dummy finger is missing, seen from the diffusion alone.

    A missing dummy leaves its poly's place as diffusion, so the end strip
    grows by a finger length over the row's usual strip.
    """
    problems = []
    for described in intent.get("rows", []):
        index = described["index"]
        names = described["fingers"]
        ends = [end for end, name in (("left", names[:1]), ("right", names[-1:]))
                if name == ["dummy"]]
        if not ends:
            continue
        if index >= len(rows):
            problems.append(f"{cell}: row {index}: the layout has no such diffusion row, "
                            f"only {len(rows)}")
            continue
        line = [finger for finger in fingers if finger.row == index]
        if not line:
            continue
        outline = rows[index].bbox()
        widths = {"left": line[0].box.left - outline.left,
                  "right": outline.right - line[-1].box.right}
        inner = [second.box.left - first.box.right for first, second in zip(line, line[1:])]
        for end in ends:
            outer, other = (line[0], "right") if end == "left" else (line[-1], "left")
            usual = common(inner) if inner else widths[other]
            if widths[end] - usual >= outer.box.width():
                problems.append(f"{cell}: row {index}: the dummy finger at its {end} end is "
                                f"missing, its end strip is {widths[end] * dbu:.3f} um wide "
                                f"where the row's strips are {usual * dbu:.3f} um")
    return problems


def dummy_name(dummy):
    if "side" in dummy:
        return f"the dummy on side {dummy['side']}"
    return (f"the dummy with gate {dummy['gate']} and strips {dummy['drain']}, "
            f"{dummy['source']}")


def width_problem(cell, name, finger, wanted, grid, dbu):
    # Rows run in x in every primitive, so a finger's width is its extent in y.
    drawn = finger.box.height()
    if abs(drawn - round(wanted / dbu)) <= grid:
        return []
    return [f"{cell}: {name} at ({finger.box.center().x * dbu:.3f}, "
            f"{finger.box.center().y * dbu:.3f}) um is {drawn * dbu:.3f} um wide, the intent "
            f"{wanted:.3f} um, more than one grid step ({grid * dbu:.3f} um) apart"]


def check_widths(cell, intent, owned, grid, dbu):
    """Each dummy of the intent that carries a width, and a switch's own fingers."""
    problems = []
    for dummy in intent["dummies"]:
        if "w" not in dummy:
            continue
        strips = {dummy["drain"], dummy["source"]}
        found = [finger for finger, _ in owned
                 if finger.gate == dummy["gate"] and {finger.left, finger.right} == strips]
        if len(found) != 1:
            problems.append(f"{cell}: {dummy_name(dummy)} has {len(found)} fingers with gate "
                            f"{dummy['gate']} and strips {dummy['drain']}, {dummy['source']} "
                            "in the layout, the intent one")
            continue
        problems += width_problem(cell, dummy_name(dummy), found[0], dummy["w"], grid, dbu)
    if intent.get("primitive") != "Switch":
        return problems
    for name, device in intent["devices"].items():
        for finger, owner in owned:
            if owner == name:
                problems += width_problem(cell, f"device {name}", finger, device["w"], grid, dbu)
    return problems


def dummy_junctions(owned, strips):
    """Area of the strips that border a dummy finger on each net, each strip once."""
    touched = {}
    for finger, owner in owned:
        if owner != "dummy":
            continue
        middle = finger.box.center().y
        for net, x in ((finger.left, finger.box.left - 1), (finger.right, finger.box.right + 1)):
            for index, strip in enumerate(strips):
                if strip.inside(kdb.Point(x, middle)):
                    touched[index] = (net, strip.area())
    areas = {}
    for net, area in touched.values():
        areas[net] = areas.get(net, 0) + area
    return areas


def check_balanced(cell, intent, owned, strips, grid, dbu):
    """Dummy junction area on the drains of each balanced list, the worst list's first."""
    areas = dummy_junctions(owned, strips)
    rows = len({finger.row for finger, _ in owned}) or 1
    # Allow one grid step squared per row, 25 nm2 in one row, for rounding alone.
    # Moving one strip edge by a grid step adds 5 nm times the strip's width,
    # 2100 nm2 at the least width of 0.42 um, and still fails.
    tolerance = grid * grid * rows
    problems = []
    for names in intent.get("balanced", []):
        drawn = {name: areas.get(intent["devices"][name]["drain"], 0) for name in names}
        larger = max(names, key=lambda name: drawn[name])
        smaller = min(names, key=lambda name: drawn[name])
        difference = drawn[larger] - drawn[smaller]
        if difference > tolerance:
            square = dbu * dbu
            problems.append((difference, f"{cell}: balanced {', '.join(names)}: the dummy "
                             f"junctions on the drain of {larger} total "
                             f"{drawn[larger] * square:.4f} um2, those of {smaller} "
                             f"{drawn[smaller] * square:.4f} um2, "
                             f"{difference * square:.4f} um2 apart, more than "
                             f"{tolerance * square:.6f} um2"))
    return [message for _, message in sorted(problems, key=lambda item: -item[0])]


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


def lattice_origin(values, pitch, count):
    """The origin that puts the most values on count places of the pitch, the least on a tie."""
    best = None
    for origin in sorted({value - index * pitch for value in values for index in range(count)}):
        hits = sum(1 for value in values
                   if (value - origin) % pitch == 0 and 0 <= (value - origin) // pitch < count)
        if best is None or hits > best[0]:
            best = (hits, origin)
    return best[1]


def wanted_unit(label):
    return "a dummy" if label == "dummy" else f"a unit of group {label}"


def check_placement(cell, intent, owned, grid, dbu):
    """Size, place and owner of every unit against the intent's map."""
    labels = list(reversed(intent["map"]))
    shape = (len(labels[0]), len(labels))
    pitch = [round(value / dbu) for value in intent["pitch_um"]]
    size = [round(intent["unit"][key] / dbu) for key in ("w", "l")]

    # A lattice origin found by vote, so that one unit out of place cannot move it.
    corners = [(unit.box.left, unit.box.bottom) for unit, _ in owned]
    origin = [lattice_origin([corner[axis] for corner in corners], pitch[axis], shape[axis])
              for axis in (0, 1)]

    problems = []
    held = {}
    for (unit, owner), corner in zip(owned, corners):
        column, row = [(corner[axis] - origin[axis] + pitch[axis] // 2) // pitch[axis]
                       for axis in (0, 1)]
        at = f"unit at ({unit.centre[0] * dbu:.3f}, {unit.centre[1] * dbu:.3f}) um"
        if not (0 <= column < shape[0] and 0 <= row < shape[1]):
            problems.append(f"{cell}: {at} lies off the map, in place (row {row}, column "
                            f"{column}) where the map has {shape[1]} rows and {shape[0]} "
                            "columns")
            continue
        held[row, column] = held.get((row, column), 0) + 1
        where = f"{at} in place (row {row}, column {column})"

        # corner on its place
        for axis, name, place in ((0, "x", column), (1, "y", row)):
            error = corner[axis] - origin[axis] - place * pitch[axis]
            if abs(error) > grid:
                problems.append(f"{cell}: {where} lies {error * dbu:.3f} um off its place in "
                                f"{name}, more than one grid step ({grid * dbu:.3f} um)")

        # size of the unit
        drawn = (unit.box.width(), unit.box.height())
        if any(abs(drawn[axis] - size[axis]) > grid for axis in (0, 1)):
            problems.append(f"{cell}: {where} is {drawn[0] * dbu:.3f} by {drawn[1] * dbu:.3f} "
                            f"um, the intent's unit {size[0] * dbu:.3f} by {size[1] * dbu:.3f} "
                            f"um, more than one grid step ({grid * dbu:.3f} um) apart")

        # Skip a unit of no owner here, it is reported with its nets above.
        label = labels[row][column]
        if owner is not None and owner != label:
            problems.append(f"{cell}: {where}: the map wants {wanted_unit(label)}, found "
                            f"{wanted_unit(owner)}")

    for row in range(shape[1]):
        for column in range(shape[0]):
            count = held.get((row, column), 0)
            if count == 1:
                continue
            x = (origin[0] + column * pitch[0] + size[0] / 2) * dbu
            y = (origin[1] + row * pitch[1] + size[1] / 2) * dbu
            label = wanted_unit(labels[row][column])
            found = (f"holds no unit, the map wants {label}" if not count
                     else f"holds {count} units, the map wants one, {label}")
            problems.append(f"{cell}: place (row {row}, column {column}) at ({x:.3f}, "
                            f"{y:.3f}) um {found}")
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
    problems += check_placement(cell, intent, owned, round(step / dbu), dbu)
    problems += check_dummy_ring(cell, intent, owned, dbu)
    problems += check_rings(cell, intent, owned, extraction)
    return problems


def check(gds, intent_path):
    """Problems found in one cell, as messages; an empty list is a pass."""
    intent = load_intent(intent_path)
    capacitor = intent.get("primitive") == "CapArray"
    if capacitor:
        fields = CAPACITOR_FIELDS
    elif intent.get("primitive") == "Switch":
        fields = SWITCH_FIELDS
    else:
        fields = TRANSISTOR_FIELDS
    check_intent_fields(intent, intent_path, fields)
    check_names(intent, intent_path, capacitor)
    check_probe_key(intent, intent_path)
    if capacitor:
        check_capacitor_keys(intent, intent_path)
    else:
        check_transistor_keys(intent, intent_path)
    try:
        tech = technologies.load(intent.get("kit", "sky130"))
    except technologies.UnknownTechnology as error:
        raise GeometryError(f"{intent_path}: {error}") from None
    if capacitor and intent["unit"]["model"] != tech.MIM:
        raise GeometryError(f"{intent_path}: the unit's model {intent['unit']['model']} is not "
                            f"{tech.MIM}, the capacitor that the check reads")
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
        return (check_probes(intent["cell"], intent, extraction, layout.dbu)
                + check_capacitors(intent, extraction, tech.GRID_UM, layout.dbu))

    devices = intent.get("devices", {})
    if intent["groups"] and not devices:
        raise GeometryError(f"{intent_path}: the intent file names groups but no devices")
    dummies = intent["dummies"]
    grid = round(tech.GRID_UM / tech.DBU_UM)
    fingers = extraction.fingers()

    # A missing end dummy shorts its strips and confuses every later message,
    # so report it first.
    problems = check_end_strips(intent["cell"], intent, fingers, extraction.rows(), layout.dbu)

    problems += check_probes(intent["cell"], intent, extraction, layout.dbu)

    owned = []
    for finger in fingers:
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

    problems += check_groups(intent["cell"], intent, owned, grid)
    problems += check_dummies(intent["cell"], intent, owned)
    problems += check_widths(intent["cell"], intent, owned, grid, layout.dbu)
    problems += check_balanced(intent["cell"], intent, owned, extraction.strips(), grid,
                               layout.dbu)
    problems += check_rings(intent["cell"], intent, owned, extraction)
    return problems
