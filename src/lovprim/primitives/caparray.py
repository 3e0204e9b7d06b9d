import math
from dataclasses import dataclass
from functools import lru_cache

from lovprim import tech as technologies
from lovprim.devices import MimUnit
from lovprim.geometry import Box, Canvas, snap_up, to_nm
from lovprim.names import number_name
from lovprim.primitives.mirror import spread
from lovprim.primitives.rings import RING_WIDTH, draw_tap_ring

ASPECT = 4


def centroid_errors(grid, pitch_x, pitch_y):
    """Distance of each group's centroid from the centre of the grid, in the pitches' unit.

    grid holds the rows from the bottom up, each a sequence of group labels with
    None for a position that holds no group.
    """
    rows = len(grid)
    columns = len(grid[0])
    sums = {}
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            if label is None:
                continue
            total = sums.setdefault(label, [0.0, 0.0, 0])
            total[0] += (column - (columns - 1) / 2) * pitch_x
            total[1] += (row - (rows - 1) / 2) * pitch_y
            total[2] += 1
    return {label: math.hypot(x / count, y / count) for label, (x, y, count) in sums.items()}


def worst(errors):
    """The label with the largest error and that error; the first label wins a tie."""
    label = max(sorted(errors), key=lambda key: errors[key])
    return label, errors[label]


def arrange(counts, rows, columns, pitch_x, pitch_y):
    """Place counts[g] units of each group g on the grid, about its centre.

    Positions come in pairs mirrored through the centre. A group with an odd
    count first takes one position alone: the centre, if the grid has one, goes
    to the smallest such group, and the others share the innermost pairs two by
    two. The even remainders take whole pairs, interleaved. Swaps that lower the
    worst centroid error, and then the sum of errors, are made until none is left.
    Spare positions hold None and take the outermost pairs.
    """
    spare = rows * columns - sum(counts)
    if spare < 0:
        raise ValueError(f"{sum(counts)} units do not fit on {rows} by {columns}")
    needs = {group: count for group, count in enumerate(counts)}
    needs[None] = spare

    def mirror(position):
        return rows - 1 - position[0], columns - 1 - position[1]

    def distance(position):
        dx = (2 * position[1] - columns + 1) * pitch_x
        dy = (2 * position[0] - rows + 1) * pitch_y
        return dx * dx + dy * dy

    positions = [(row, column) for row in range(rows) for column in range(columns)]
    pairs = sorted({tuple(sorted((position, mirror(position)))) for position in positions},
                   key=lambda pair: (distance(pair[0]), pair))
    grid = {}

    # lone units: the centre first, then shared pairs
    odd = sorted((group for group, count in needs.items() if count % 2),
                 key=lambda group: (group is None, needs[group], -1 if group is None else group))
    if pairs and pairs[0][0] == pairs[0][1]:
        centre = pairs.pop(0)[0]
        group = odd.pop(0)
        grid[centre] = group
        needs[group] -= 1
    for first, second in zip(odd[0::2], odd[1::2]):
        low, high = pairs.pop(0)
        grid[low], grid[high] = first, second
        needs[first] -= 1
        needs[second] -= 1

    # whole pairs, spares outermost
    order = spread({group: count // 2 for group, count in needs.items()
                    if group is not None and count})
    order += [None] * (needs[None] // 2)
    for group, (low, high) in zip(order, pairs):
        grid[low] = grid[high] = group

    return _descend(grid, positions, rows, columns, pitch_x, pitch_y)


def _descend(grid, positions, rows, columns, pitch_x, pitch_y):
    sums = {}
    for (row, column), group in grid.items():
        if group is not None:
            total = sums.setdefault(group, [0, 0, 0])
            total[0] += 2 * column - columns + 1
            total[1] += 2 * row - rows + 1
            total[2] += 1

    def key():
        errors = [round(math.hypot(x * pitch_x, y * pitch_y) / (2 * count))
                  for x, y, count in sums.values()]
        return max(errors), sum(errors)

    def move(group, source, target):
        if group is not None:
            sums[group][0] += 2 * (target[1] - source[1])
            sums[group][1] += 2 * (target[0] - source[0])

    best = key()
    improved = True
    while improved:
        improved = False
        for index, first in enumerate(positions):
            for second in positions[index + 1:]:
                a, b = grid[first], grid[second]
                if a == b:
                    continue
                move(a, first, second)
                move(b, second, first)
                trial = key()
                if trial < best:
                    best = trial
                    grid[first], grid[second] = b, a
                    improved = True
                else:
                    move(a, second, first)
                    move(b, first, second)
    return tuple(tuple(grid[(row, column)] for column in range(columns)) for row in range(rows))


@dataclass(frozen=True)
class Plan:
    grid: tuple
    rows: int
    columns: int
    pitch_x: int
    pitch_y: int
    errors: dict


@dataclass(frozen=True)
class CapArray:
    """Groups of MIM unit capacitors about a common centroid inside rings of dummy units.

    groups gives the units of each group joined by ':'. Each group has its own
    top and bottom plate, or with shared_plate one bottom plate for all.
    """

    unit_width: float
    unit_height: float
    groups: str
    dummy_ring: int = 1
    shared_plate: bool = False
    kit: str = "sky130"

    def counts(self):
        parts = self.groups.split(":")
        if len(parts) < 2 or not all(part.isdigit() and int(part) > 0 for part in parts):
            raise ValueError(f"groups {self.groups!r} must be two or more whole numbers "
                             "above zero joined by ':'")
        return [int(part) for part in parts]

    def top(self, group):
        return f"top{group + 1}"

    def bottom(self, group):
        return "bot" if self.shared_plate else f"bot{group + 1}"

    @property
    def dummy(self):
        """The net of both plates of every dummy unit.

        With separate plates the dummies get a port of their own, so that no
        group's bottom plate carries the ring's capacitance.
        """
        return "bot" if self.shared_plate else "dummy"

    @property
    def ports(self):
        groups = range(len(self.counts()))
        if self.shared_plate:
            return (*[self.top(group) for group in groups], "bot", "sub")
        nets = [net for group in groups for net in (self.top(group), self.bottom(group))]
        return (*nets, "dummy", "sub")

    uses = {"sub": "GROUND"}

    @property
    def name(self):
        name = (f"caparray_w{number_name(self.unit_width)}_h{number_name(self.unit_height)}"
                f"_{'to'.join(str(count) for count in self.counts())}")
        if self.dummy_ring != 1:
            name += f"_d{self.dummy_ring}"
        if self.shared_plate:
            name += "_shared"
        return name

    def unit(self):
        return MimUnit(self.unit_width, self.unit_height)

    def check(self):
        tech = technologies.load(self.kit)
        self.counts()
        if not isinstance(self.dummy_ring, int) or isinstance(self.dummy_ring, bool):
            raise ValueError(f"dummy_ring must be a whole number, not {self.dummy_ring!r}")
        if self.dummy_ring < 1:
            raise ValueError(f"{self.name}: the array needs at least one ring of dummy units")
        if not isinstance(self.shared_plate, bool):
            raise ValueError(f"shared_plate must be true or false, not {self.shared_plate!r}")
        try:
            self.unit().check(tech)
        except ValueError as error:
            raise ValueError(f"{self.name}: {error}") from None
        return tech

    def plan(self):
        # Check before the cache, which holds dummy_ring=True equal to dummy_ring=1.
        self.check()
        return _plan(self)

    def spice(self):
        tech = self.check()
        unit = self.unit()
        plan = self.plan()
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for group in range(len(self.counts())):
            for index, _ in enumerate(self.positions(group), 1):
                lines.append(unit.spice(tech, f"C{group + 1}_{index}", self.top(group),
                                        self.bottom(group)))
        for index, _ in enumerate(self.positions(None), 1):
            lines.append(unit.spice(tech, f"D{index}", self.dummy, self.dummy))
        lines.append(f".ends {self.name}")
        return lines

    def positions(self, group):
        """Row and column of each unit of a group, None giving the dummies, from the bottom left."""
        return [(row, column) for row, labels in enumerate(self.plan().grid)
                for column, label in enumerate(labels) if label == group]

    def offset(self, group):
        """Signed distance in x and y of a group's centroid from the array's centre, in nm."""
        plan = self.plan()
        places = self.positions(group)
        x = sum(column - (plan.columns - 1) / 2 for _, column in places) / len(places)
        y = sum(row - (plan.rows - 1) / 2 for row, _ in places) / len(places)
        return x * plan.pitch_x, y * plan.pitch_y

    def draw(self):
        tech = self.check()
        return _Drawing(self, tech).draw()

    def intent(self):
        plan = self.plan()
        groups = []
        for group, count in enumerate(self.counts()):
            groups.append({"name": str(group + 1), "top": self.top(group),
                           "bottom": self.bottom(group), "units": count,
                           "positions": [list(place) for place in self.positions(group)],
                           "offset_um": [round(offset / 1000, 4)
                                         for offset in self.offset(group)]})
        return {
            "cell": self.name,
            "primitive": "CapArray",
            "ports": list(self.ports),
            "unit": {"model": technologies.load(self.kit).MIM, "w": self.unit_width,
                     "l": self.unit_height},
            "pitch_um": [plan.pitch_x / 1000, plan.pitch_y / 1000],
            "map": [[str(label + 1) if label is not None else "dummy" for label in labels]
                    for labels in reversed(plan.grid)],
            "groups": groups,
            "dummy_ring": self.dummy_ring,
            "dummies": [{"row": row, "column": column, "top": self.dummy,
                         "bottom": self.dummy} for row, column in self.positions(None)],
            "rings": [{"name": "ring", "kind": "tap", "net": "sub",
                       "layers": ["tap", "li1", "met1"], "guards": []}],
        }


class _Rules:
    """Widths and spacings of the array's routing in database units."""

    def __init__(self, tech):
        canvas = Canvas(tech, "unit")
        n = canvas.nm
        self.n = n
        self.via3 = n("via3.1")
        self.via2 = n("via2.1a")
        self.track4 = max(n("m4.1"), self.via3 + 2 * n("m4.3"))
        self.track3 = max(n("m3.1"), self.via2 + 2 * n("m3.4"))
        self.trunk3 = max(n("m3.1"), self.via3 + 2 * n("via3.5"))
        self.trunk2 = max(n("m2.1"), self.via2 + 2 * n("via2.5"))
        self.canvas = canvas


def pitches(unit, tech, rows, columns):
    """Unit pitch in x and y for a grid of rows by columns units, dummies included.

    The channel left of each column holds one met4 track for every unit of the
    column. The channel below each row holds one met3 track for every unit of
    its half of the row, kept capm.11 from the plates above and below.
    """
    rules = _Rules(tech)
    n = rules.n
    geometry = unit.draw(rules.canvas, 0, 0)
    tracks_x = rows
    tracks_y = (columns + 1) // 2
    channel_x = (2 * n("m4.5ab") + tracks_x * rules.track4 + (tracks_x - 1) * n("m4.2"))
    pitch_x = max(geometry.plate.width + n("capm.2b"), geometry.strap.width + channel_x)
    channel_y = (2 * n("capm.11") + tracks_y * rules.track3 + (tracks_y - 1) * n("m3.2"))
    pitch_y = max(geometry.plate.height + n("capm.2b"), geometry.top.height + channel_y)
    return pitch_x, pitch_y


@lru_cache(maxsize=64)
def _plan(array):
    """The grid shape and arrangement with the least worst centroid error.

    Shapes have at least two rows and two columns, an aspect of at most ASPECT
    and fewer spare positions than a row or a column, the 2 by 2 grid of a
    two-unit array aside. Ties go to fewer spare positions, then to the squarer
    outline, then to fewer rows.
    """
    tech = array.check()
    counts = array.counts()
    total = sum(counts)
    ring = array.dummy_ring
    unit = array.unit()
    shapes = [(rows, columns) for rows in range(2, total + 1) for columns in range(2, total + 1)
              if rows * columns >= total
              and (rows * columns - total < min(rows, columns) or rows * columns == 4)
              and max(rows, columns) <= ASPECT * min(rows, columns)]
    best = None
    for rows, columns in shapes:
        pitch_x, pitch_y = pitches(unit, tech, rows + 2 * ring, columns + 2 * ring)
        grid = arrange(counts, rows, columns, pitch_x, pitch_y)
        errors = centroid_errors(grid, pitch_x, pitch_y)
        width = (columns + 2 * ring) * pitch_x
        height = (rows + 2 * ring) * pitch_y
        key = (round(worst(errors)[1]), rows * columns - total,
               max(width, height) / min(width, height), rows)
        if best is None or key < best[0]:
            best = (key, grid, rows, columns, pitch_x, pitch_y, errors)
    _, grid, rows, columns, pitch_x, pitch_y, errors = best
    full = [[None] * (columns + 2 * ring) for _ in range(rows + 2 * ring)]
    for row, labels in enumerate(grid):
        for column, label in enumerate(labels):
            full[row + ring][column + ring] = label
    return Plan(tuple(tuple(labels) for labels in full), rows + 2 * ring,
                columns + 2 * ring, pitch_x, pitch_y, errors)


class _Drawing:
    """Units on their grid, each with a met4 stub to its own track up a channel on its
    left and a met3 tab to its own track along the channel below it.

    Top tracks run up to one met3 trunk for each top net above the array. Bottom
    tracks run out to one met2 trunk for each bottom net at the side of their half;
    a net with trunks on both sides is joined by met3 below the array. The dummy
    net's left trunk rises to its top trunk.
    """

    def __init__(self, array, tech):
        self.array = array
        self.tech = tech
        self.rules = _Rules(tech)
        self.plan = array.plan()
        self.canvas = Canvas(tech, array.name)

    def nets(self, label):
        array = self.array
        if label is None:
            return array.dummy, array.dummy
        return array.top(label), array.bottom(label)

    def draw(self):
        canvas = self.canvas
        plan = self.plan
        rules = self.rules
        n = rules.n
        unit = self.array.unit()

        # units with their stubs and tabs
        units = {}
        for row, labels in enumerate(plan.grid):
            for column, label in enumerate(labels):
                units[row, column] = unit.draw(canvas, column * plan.pitch_x, row * plan.pitch_y)
        geometry = units[0, 0]
        top_order = self.order(0)
        bottom_order = self.order(1)

        # top trunks above the array
        base = units[plan.rows - 1, 0].top.y1 + n("capm.11")
        top_trunks = {}
        for index, net in enumerate(top_order):
            y0 = base + index * (rules.trunk3 + n("m3.2"))
            top_trunks[net] = Box(0, y0, 0, y0 + rules.trunk3)

        # met4 stub and track of every unit, nearest track for the top row
        vias = {net: [] for net in top_order}
        for (row, column), unit_geometry in units.items():
            top, _ = self.nets(plan.grid[row][column])
            index = plan.rows - 1 - row
            right = (unit_geometry.strap.x0 - n("m4.5ab")
                     - index * (rules.track4 + n("m4.2")))
            x = right - rules.track4 // 2
            centre = unit_geometry.strap.cy - unit_geometry.strap.cy % 5
            half = rules.track4 // 2
            canvas.box("met4", Box(right - rules.track4, centre - half,
                                   unit_geometry.strap.x0 + rules.track4, centre + half))
            trunk = top_trunks[top]
            reach = trunk.cy + rules.via3 // 2 + n("m4.3")
            canvas.box("met4", Box(right - rules.track4, centre - half, right, reach))
            self.cut("via3", x, trunk.cy)
            vias[top].append(x)

        # bottom trunks at the sides
        left_edge = geometry.plate.x0 - (plan.pitch_x - geometry.plate.width)
        right_edge = units[0, plan.columns - 1].plate.x1 + (plan.pitch_x - geometry.plate.width)
        half_columns = (plan.columns + 1) // 2
        sides = {"left": [], "right": []}
        for row, labels in enumerate(plan.grid):
            for column, label in enumerate(labels):
                side = "left" if column < half_columns else "right"
                net = self.nets(label)[1]
                if net not in sides[side]:
                    sides[side].append(net)
        trunk_x = {}
        pitch = rules.trunk2 + n("m2.2")
        for side, sign, edge in (("left", -1, left_edge), ("right", 1, right_edge)):
            present = [net for net in bottom_order if net in sides[side]]
            for index, net in enumerate(present):
                trunk_x[side, net] = edge + sign * (n("m2.2") + rules.trunk2 // 2 + index * pitch)

        # met3 tab and track of every unit, nearest track for the outer column
        drops = {key: [] for key in trunk_x}
        for (row, column), unit_geometry in units.items():
            _, bottom = self.nets(plan.grid[row][column])
            if column < half_columns:
                side, index = "left", column
            else:
                side, index = "right", plan.columns - 1 - column
            top_edge = (unit_geometry.top.y0 - n("capm.11")
                        - index * (rules.track3 + n("m3.2")))
            x = unit_geometry.plate.cx - unit_geometry.plate.cx % 5
            half = rules.track3 // 2
            canvas.box("met3", Box(x - half, top_edge - rules.track3,
                                   x + half, unit_geometry.plate.y0 + rules.track3))
            end = trunk_x[side, bottom]
            reach = rules.via2 // 2 + n("m3.4")
            if side == "left":
                track = Box(end - reach, top_edge - rules.track3, x + half, top_edge)
            else:
                track = Box(x - half, top_edge - rules.track3, end + reach, top_edge)
            canvas.box("met3", track)
            self.cut("via2", end, track.cy)
            drops[side, bottom].append(track.cy)

        # joins below the array for nets on both sides
        tracks_y = half_columns
        lowest = (geometry.top.y0 - n("capm.11") - tracks_y * rules.track3
                  - (tracks_y - 1) * n("m3.2"))
        joined = [net for net in bottom_order
                  if ("left", net) in trunk_x and ("right", net) in trunk_x]
        for index, net in enumerate(joined):
            y1 = lowest - n("m3.2") - index * (rules.track3 + n("m3.2"))
            y0 = y1 - rules.track3
            reach = rules.via2 // 2 + n("m3.4")
            left, right = trunk_x["left", net], trunk_x["right", net]
            canvas.box("met3", Box(left - reach, y0, right + reach, y1))
            for x in (left, right):
                self.cut("via2", x, (y0 + y1) // 2)
            drops["left", net].append((y0 + y1) // 2)
            drops["right", net].append((y0 + y1) // 2)

        # the dummy net's left trunk rises to its top trunk
        dummy = self.array.dummy
        riser = trunk_x["left", dummy]
        self.cut("via2", riser, top_trunks[dummy].cy)
        drops["left", dummy].append(top_trunks[dummy].cy)
        vias[dummy].append(riser)

        # trunks with the ports' pins
        labelled = set()
        area = round(self.tech.RULES["m3.6"] / self.tech.DBU_UM ** 2)
        for net, trunk in top_trunks.items():
            reach = rules.via3 // 2 + n("via3.5")
            x0, x1 = min(vias[net]) - reach, max(vias[net]) + reach
            short = snap_up(self.tech, -(-area // rules.trunk3) - (x1 - x0))
            if short > 0:
                x1 += short
            self.port(net, "met3", Box(x0, trunk.y0, x1, trunk.y1), labelled)
        for (side, net), x in sorted(trunk_x.items(), key=lambda item: item[0][0]):
            reach = rules.via2 // 2 + n("via2.5")
            half = rules.trunk2 // 2
            box = Box(x - half, min(drops[side, net]) - reach,
                      x + half, max(drops[side, net]) + reach)
            self.port(net, "met2", box, labelled)

        # substrate tie
        inner = canvas.bbox().grown(n("li.3"))
        ring = draw_tap_ring(canvas, inner, to_nm(self.tech, RING_WIDTH), "sub")
        for index, side in enumerate(ring.sides):
            canvas.port("sub", "met1", side, label=index == 0)
        canvas.box("hvi", ring.marker)
        canvas.move_to_origin()
        return canvas

    def order(self, which):
        """Nets of the trunks from the array outward: the groups' nets, then the dummies'."""
        nets = []
        for group in range(len(self.array.counts())):
            net = self.nets(group)[which]
            if net not in nets:
                nets.append(net)
        dummy = self.array.dummy
        if dummy in nets:
            nets.remove(dummy)
        return nets + [dummy]

    def cut(self, layer, x, y):
        size = self.rules.via3 if layer == "via3" else self.rules.via2
        self.canvas.box(layer, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def port(self, net, layer, box, labelled):
        self.canvas.port(net, layer, box, label=net not in labelled)
        labelled.add(net)
