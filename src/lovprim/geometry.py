from dataclasses import dataclass, field

import klayout.db as kdb


class OffGrid(ValueError):
    pass


def to_nm(tech, value_um):
    """Micrometres to database units, refusing a value off the drawing grid."""
    grid = round(tech.GRID_UM / tech.DBU_UM)
    units = round(value_um / tech.DBU_UM)
    if abs(units * tech.DBU_UM - value_um) > 1e-9 or units % grid:
        raise OffGrid(f"{value_um} um is not on the {tech.GRID_UM} um grid")
    return units


def rule_nm(tech, key):
    """A rule of the technology in database units, rounded up to the grid."""
    grid = round(tech.GRID_UM / tech.DBU_UM)
    value = round(tech.RULES[key] / tech.DBU_UM)
    return -(-value // grid) * grid


def snap_up(tech, units):
    grid = round(tech.GRID_UM / tech.DBU_UM)
    return -(-units // grid) * grid


def snap_down(tech, units):
    grid = round(tech.GRID_UM / tech.DBU_UM)
    return (units // grid) * grid


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: Box


@dataclass
class Canvas:
    """One top cell in its own layout, drawn in database units."""

    tech: object
    name: str
    layout: kdb.Layout = field(init=False)
    cell: kdb.Cell = field(init=False)
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = self.tech.DBU_UM
        self.cell = self.layout.create_cell(self.name)

    def nm(self, key):
        return rule_nm(self.tech, key)

    def layer(self, name, kind="drawing"):
        table = {"drawing": self.tech.LAYERS, "label": self.tech.LABELS,
                 "pin": self.tech.PINS}[kind]
        number, datatype = table[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, box):
        grid = round(self.tech.GRID_UM / self.tech.DBU_UM)
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % grid:
                raise OffGrid(f"{layer} box {box} is off the drawing grid")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{layer} box {box} is empty")
        self.cell.shapes(self.layer(layer)).insert(
            kdb.Box(box.x0, box.y0, box.x1, box.y1))
        return box

    def cuts(self, layer, area, size, space, margin_x=0, margin_y=0, place=None):
        """An array of square cuts centred in area, each margin inside its edges.

        place maps a box of the caller's frame into the cell; the returned span
        stays in the caller's frame.
        """
        pitch = size + space
        inner = Box(area.x0 + margin_x, area.y0 + margin_y,
                    area.x1 - margin_x, area.y1 - margin_y)
        columns = (inner.width + space) // pitch
        rows = (inner.height + space) // pitch
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} cut fits in {area}")
        span_x = columns * pitch - space
        span_y = rows * pitch - space
        x0 = inner.x0 + snap_down(self.tech, (inner.width - span_x) // 2)
        y0 = inner.y0 + snap_down(self.tech, (inner.height - span_y) // 2)
        place = place or (lambda box: box)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, place(Box(x, y, x + size, y + size)))
        return Box(x0, y0, x0 + span_x, y0 + span_y)

    def port(self, name, layer, box, label=True):
        """Metal with a pin shape, and the port's name on the label datatype."""
        self.box(layer, box)
        self.cell.shapes(self.layer(layer, "pin")).insert(
            kdb.Box(box.x0, box.y0, box.x1, box.y1))
        if label:
            text = kdb.Text(name, kdb.Trans(box.cx, box.cy))
            self.cell.shapes(self.layer(layer, "label")).insert(text)
        self.ports.append(Port(name, layer, box))

    def probe(self, name, box):
        """Name an inner net at the centre of its box, on the kit's text layer."""
        number, datatype = self.tech.PROBE
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            kdb.Text(name, kdb.Trans(box.cx, box.cy)))

    def bbox(self):
        box = self.cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def move_to_origin(self):
        """Shift every shape so that the bounding box starts at (0, 0)."""
        origin = self.bbox()
        shift = kdb.Trans(-origin.x0, -origin.y0)
        self.cell.transform(shift)
        self.ports = [Port(p.name, p.layer,
                           Box(p.box.x0 - origin.x0, p.box.y0 - origin.y0,
                               p.box.x1 - origin.x0, p.box.y1 - origin.y0))
                      for p in self.ports]

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(layer))).merged()
