import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from lovprim import tech as technologies
from lovprim.geometry import Box, Canvas, rule_nm

NAME = "comparator_floorplan"
ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"

# A channel is twelve met3 tracks at the least pitch of m3.1 and m3.2 and one more
# space, room for ten of the comparator's 18 signal nets beside a strap of each
# supply. met2, at under half the pitch, fits as many across it.
TRACKS = 12

# The latch and the logic swing rail to rail on every clock edge, and the floating
# gates have no path to restore charge coupled into them during comparison, so the
# clocked cells keep this far from every cell on the gate nets.
QUIET_UM = 20.0

FLOATING_NETS = ("ga", "gb")
ON_AXIS = ("Xcapacitors", "Xpair", "Xbias", "Xdiodes", "Xsources", "Xequaliser", "Xlatch")
TWINS = (("Xautozeroa", "Xautozerob"), ("Xclampa", "Xclampb"),
         ("Xneutralisera", "Xneutraliserb"))
PLACED = (*ON_AXIS, *(name for pair in TWINS for name in pair), "Xoutput", "Xpulse", "Xphases")

# Instance names go on a layer that the kit does not use, so that no deck reads them.
NAMES_LAYER = (250, 0)
NAME_HEIGHT = 1500

ORIENTATIONS = ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


@dataclass(frozen=True)
class Placement:
    """One instance of a cell whose own bounding box is box, placed by trans."""

    instance: str
    cell: str
    box: Box
    trans: kdb.Trans

    @property
    def outline(self):
        placed = kdb.Box(self.box.x0, self.box.y0, self.box.x1, self.box.y1).transformed(
            self.trans)
        return Box(placed.left, placed.bottom, placed.right, placed.top)


@dataclass(frozen=True)
class Floorplan:
    """Placements of the comparator's instances about the vertical line x = axis.

    Lengths are in database units. floating and clocked name the instances on
    the floating gate nets and the instances of the latch and the logic.
    """

    netlist: tuple
    placements: tuple
    floating: tuple
    clocked: tuple
    axis: int
    grid: int
    dbu: float
    channel: int
    quiet: int
    area_limit_um2: float


def instances(lines):
    """The instances of the comparator subcircuit in a netlist."""
    found = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "comparator"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return tuple(found)
        elif inside and words and words[0][0] in "Xx":
            found.append(Instance(words[0], tuple(words[1:-1]), words[-1]))
    return ()


def area_limit(path=LIMITS):
    """The specification's area limit in um2, from the locked limits file."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["spec"]
        (limit,) = [row["max"] for row in rows if row["name"] == "area"]
    except OSError as error:
        raise ValueError(f"{path}: cannot read the limits: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: no single area row with a max in the limits") from None
    if not isinstance(limit, (int, float)) or isinstance(limit, bool) or limit <= 0:
        raise ValueError(f"{path}: the area limit {limit!r} is not a number above zero")
    return float(limit)


def channel_nm(tech):
    space = rule_nm(tech, "m3.2")
    return TRACKS * (rule_nm(tech, "m3.1") + space) + space


def drawings(comparator):
    return {cell.name: cell.draw() for cell in comparator.primitives() + comparator.cells()}


def plan(comparator, drawn=None, limits=LIMITS):
    """Stack the differential path on the axis x = 0, from the capacitors up to the latch.

    The auto-zero switches sit beside the pair and the clamps beside the
    equaliser, side A left. The logic flanks the latch, the SR latch and the
    phase driver left and the pulse right.
    """
    tech = technologies.load(comparator.kit)
    drawn = drawings(comparator) if drawn is None else drawn
    netlist = instances(comparator.spice())
    cells = {instance.name: instance.cell for instance in netlist}
    missing = [name for name in PLACED if name not in cells]
    if missing:
        raise ValueError(f"the comparator's netlist has no instance {', '.join(missing)}")
    boxes = {name: canvas.bbox() for name, canvas in drawn.items()}
    grid = round(tech.GRID_UM / tech.DBU_UM)
    channel = channel_nm(tech)
    placements = []

    def place(instance, trans):
        placements.append(Placement(instance, cells[instance], boxes[cells[instance]], trans))
        return placements[-1].outline

    def centred(instance, y0):
        width = boxes[cells[instance]].width
        return place(instance, kdb.Trans(-(width // 2 // grid) * grid, y0))

    def level(centre, box):
        return centre.y0 + (centre.height - box.height) // 2 // grid * grid

    def twins(centre, a, b):
        """a left of the centre cell, and b its reflection about the axis."""
        box = boxes[cells[a]]
        x1 = -max(-centre.x0, centre.x1) - channel
        trans = kdb.Trans(x1 - box.width, level(centre, box))
        place(a, trans)
        place(b, kdb.Trans(kdb.Trans.M90, 0, 0) * trans)

    def astride(a, b, y0):
        """a left of the axis and b its reflection, a channel apart."""
        box = boxes[cells[a]]
        x1 = -(channel // 2 // grid + 1) * grid
        trans = kdb.Trans(x1 - box.width, y0)
        place(a, trans)
        place(b, kdb.Trans(kdb.Trans.M90, 0, 0) * trans)
        return max(placement.outline.y1 for placement in placements[-2:])

    def flanks(centre, left, right):
        """left and right beside the centre cell, their tops level with its top."""
        first, second = boxes[cells[left]], boxes[cells[right]]
        return (place(left, kdb.Trans(centre.x0 - channel - first.width,
                                      centre.y1 - first.height)),
                place(right, kdb.Trans(centre.x1 + channel, centre.y1 - second.height)))

    # capacitors, pair and auto-zero switches
    capacitors = centred("Xcapacitors", 0)
    pair = centred("Xpair", capacitors.y1 + channel)
    twins(pair, "Xautozeroa", "Xautozerob")

    # tail and loads
    bias = centred("Xbias", pair.y1 + channel)
    diodes = centred("Xdiodes", bias.y1 + channel)
    sources = centred("Xsources", diodes.y1 + channel)
    equaliser = centred("Xequaliser", sources.y1 + channel)
    twins(equaliser, "Xclampa", "Xclampb")

    # neutraliser, latch and logic
    top = astride("Xneutralisera", "Xneutraliserb", equaliser.y1 + channel)
    latch = centred("Xlatch", top + channel)
    output, pulse = flanks(latch, "Xoutput", "Xpulse")
    phases = boxes[cells["Xphases"]]
    place("Xphases", kdb.Trans(output.x0 - channel - phases.width, latch.y0))

    return Floorplan(
        netlist=netlist, placements=tuple(placements),
        floating=tuple(instance.name for instance in netlist
                       if set(instance.nets) & set(FLOATING_NETS)),
        clocked=tuple(instance.name for instance in netlist
                      if instance.cell in {cell.name for cell in comparator.cells()}),
        axis=0, grid=grid, dbu=tech.DBU_UM, channel=channel,
        quiet=round(QUIET_UM / tech.DBU_UM), area_limit_um2=area_limit(limits))



def outline(floorplan):
    boxes = [placement.outline for placement in floorplan.placements]
    if not boxes:
        raise ValueError("the floorplan places no cell")
    whole = boxes[0]
    for box in boxes[1:]:
        whole = whole.union(box)
    return whole


def summary(floorplan):
    """Outline, its area and the routing channels' share of it."""
    whole = outline(floorplan)
    square = floorplan.dbu ** 2
    area = whole.width * whole.height * square
    cells = sum(placement.outline.width * placement.outline.height
                for placement in floorplan.placements) * square
    return {"outline": whole, "width_um": whole.width * floorplan.dbu,
            "height_um": whole.height * floorplan.dbu, "area_um2": area,
            "cells_um2": cells, "channel_share": (area - cells) / area}


def gaps(a, b):
    return max(b.x0 - a.x1, a.x0 - b.x1), max(b.y0 - a.y1, a.y0 - b.y1)


def distance_squared(a, b):
    x, y = gaps(a, b)
    return max(x, 0) ** 2 + max(y, 0) ** 2


def mirrored(floorplan, one, other):
    """Problems of other as the reflection of one about the axis."""
    grid, axis = floorplan.grid, floorplan.axis
    first, second = one.outline, other.outline
    problems = []
    reflected = 4 * axis - (first.x0 + first.x1)
    if abs((second.x0 + second.x1) - reflected) >= 2 * grid:
        problems.append(f"{other.instance} is not {one.instance} mirrored about the axis: "
                        f"its centre is at x {um(floorplan, (second.x0 + second.x1) / 2)} um, "
                        f"the mirror of {one.instance}'s at "
                        f"{um(floorplan, reflected / 2)} um")
    if second.y0 + second.y1 != first.y0 + first.y1:
        problems.append(f"{other.instance} is not level with {one.instance}: its centre is "
                        f"at y {um(floorplan, (second.y0 + second.y1) / 2)} um, "
                        f"{one.instance}'s at {um(floorplan, (first.y0 + first.y1) / 2)} um")
    expected = (kdb.Trans(kdb.Trans.M90) * one.trans).rot
    if other.trans.rot != expected:
        problems.append(f"{other.instance} is placed {ORIENTATIONS[other.trans.rot]}, not "
                        f"{one.instance}'s orientation mirrored, {ORIENTATIONS[expected]}")
    return problems


def um(floorplan, units):
    return f"{units * floorplan.dbu:.3f}"


def check(floorplan):
    """Problems of the floorplan; an empty list is a pass."""
    problems = []
    netlist = {instance.name: instance for instance in floorplan.netlist}
    if not netlist:
        problems.append("the netlist holds no instance of the comparator")
    if not floorplan.placements:
        problems.append("the floorplan places no cell")
    if floorplan.axis % floorplan.grid:
        problems.append(f"the axis at x {um(floorplan, floorplan.axis)} um is off the grid")

    # each instance once, as its own cell, on the grid
    placed = {}
    for placement in floorplan.placements:
        placed.setdefault(placement.instance, []).append(placement)
    for name, instance in netlist.items():
        count = len(placed.get(name, ()))
        if count == 0:
            problems.append(f"{name} is not placed")
        elif count > 1:
            problems.append(f"{name} is placed {count} times")
    for name, group in placed.items():
        if name not in netlist:
            problems.append(f"{name} is placed but is no instance of the netlist")
            continue
        for placement in group:
            if placement.cell != netlist[name].cell:
                problems.append(f"{name} is placed as {placement.cell}, the netlist's cell is "
                                f"{netlist[name].cell}")
            shift = placement.trans.disp
            if shift.x % floorplan.grid or shift.y % floorplan.grid:
                problems.append(f"{name} is placed off the grid at {shift}")

    # outlines apart by a channel
    boxes = [(placement.instance, placement.outline) for placement in floorplan.placements]
    for index, (one, first) in enumerate(boxes):
        for other, second in boxes[index + 1:]:
            x, y = gaps(first, second)
            if x < 0 and y < 0:
                problems.append(f"{one} and {other} overlap")
                continue
            distance = distance_squared(first, second)
            if distance < floorplan.channel ** 2:
                problems.append(f"{one} and {other} are {um(floorplan, distance ** 0.5)} um apart, "
                                f"less than the {um(floorplan, floorplan.channel)} um channel")

    # cells on the axis
    for name in ON_AXIS:
        if name not in netlist:
            problems.append(f"the on-axis instance {name} is not in the netlist")
        for placement in placed.get(name, ()):
            box = placement.outline
            if abs(box.x0 + box.x1 - 2 * floorplan.axis) >= 2 * floorplan.grid:
                problems.append(f"{name} is off the axis: its centre is at x "
                                f"{um(floorplan, (box.x0 + box.x1) / 2)} um, the axis at "
                                f"{um(floorplan, floorplan.axis)} um")

    # twins mirrored, each way
    for a, b in TWINS:
        missing = [name for name in (a, b) if name not in netlist]
        if missing:
            problems.append(f"the twin {', '.join(missing)} is not in the netlist")
            continue
        if len(placed.get(a, ())) != 1 or len(placed.get(b, ())) != 1:
            continue
        one, other = placed[a][0], placed[b][0]
        if netlist[a].cell != netlist[b].cell:
            problems.append(f"the twins {a} and {b} are different cells")
        if one.outline.x0 + one.outline.x1 >= 2 * floorplan.axis:
            problems.append(f"{a} of side A is not left of the axis")
        problems += mirrored(floorplan, one, other)
        problems += mirrored(floorplan, other, one)

    # clocked cells away from the floating gates
    if not floorplan.floating:
        problems.append(f"no instance is on the floating nets {', '.join(FLOATING_NETS)}")
    if not floorplan.clocked:
        problems.append("no instance of the latch or the logic is named")
    for one in floorplan.clocked:
        for other in floorplan.floating:
            for first in placed.get(one, ()):
                for second in placed.get(other, ()):
                    distance = distance_squared(first.outline, second.outline)
                    if distance < floorplan.quiet ** 2:
                        problems.append(
                            f"{one} is {um(floorplan, distance ** 0.5)} um from {other}, "
                            f"nearer than {um(floorplan, floorplan.quiet)} um")

    # area
    if floorplan.placements:
        area = summary(floorplan)["area_um2"]
        if area >= floorplan.area_limit_um2:
            problems.append(f"the outline's {area:.1f} um2 is not under the "
                            f"{floorplan.area_limit_um2:g} um2 limit")
    return problems


def build(comparator, floorplan=None):
    """The floorplan and its canvas, one instance of each placement, without routing."""
    tech = technologies.load(comparator.kit)
    drawn = drawings(comparator)
    floorplan = plan(comparator, drawn) if floorplan is None else floorplan
    problems = check(floorplan)
    if problems:
        raise ValueError("the comparator floorplan fails its check: " + "; ".join(problems))
    canvas = Canvas(tech, NAME)
    names = canvas.layout.layer(*NAMES_LAYER)
    place_cells(canvas, floorplan, drawn)
    for placement in floorplan.placements:
        box = placement.outline
        label = kdb.Text(placement.instance[1:], kdb.Trans(box.cx, box.cy), NAME_HEIGHT, 0)
        label.halign = kdb.Text.HAlignCenter
        label.valign = kdb.Text.VAlignCenter
        canvas.cell.shapes(names).insert(label)
    return floorplan, canvas


def place_cells(canvas, floorplan, drawn):
    """Copy each drawn cell into the canvas once and place an instance of it for each placement."""
    copies = {}
    for placement in floorplan.placements:
        if placement.cell not in copies:
            source = drawn.get(placement.cell)
            if source is None or source.bbox() != placement.box:
                raise ValueError(f"{placement.instance}: the comparator draws no cell "
                                 f"{placement.cell} with the outline {placement.box}")
            copies[placement.cell] = canvas.layout.create_cell(placement.cell)
            copies[placement.cell].copy_tree(source.cell)
        canvas.cell.insert(kdb.CellInstArray(copies[placement.cell].cell_index(),
                                             placement.trans))


def picture(gds, png, width, height, tech):
    """Render the written GDS to a PNG, with only the instance names as text."""
    hidden = {*tech.LABELS.values(), *tech.PINS.values(), tech.PROBE}
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("text-font", "2")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
        elif (node.source_layer, node.source_datatype) == NAMES_LAYER:
            node.fill_color = node.frame_color = 0xffffff
        layers.next()
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
