from dataclasses import dataclass

import klayout.db as kdb

from lovprim import tech as technologies
from lovprim.check import geometry
from lovprim.comparator import floorplan as floorplans
from lovprim.comparator.schematic import PORTS
from lovprim.geometry import Box, Canvas, rule_nm
from lovprim.primitives.routing import Access, GridRouter, RoutingError, as_kdb

NAME = "comparator"

# Each pair is routed as mirror images about the axis, side A first.
MIRRORED = (("ga", "gb"), ("inp", "inn"), ("da", "db"))

# The clock, the latch outputs and the logic outputs swing rail to rail, so they keep
# clear of the cells on the floating gates by the floorplan's quiet distance, and every
# clocked net keeps off the sampling capacitors and the input pair.
LOUD = ("clk", "oa", "ob", "outp", "outn", "equalise", "equaliseb")
CLOCKED = (*LOUD, "az", "azb")
SHIELDED = ("Xcapacitors", "Xpair")

# Nets that switch at every comparison keep two free grid nodes from the
# preamplifier outputs and az and azb one, whose pins sit next to the outputs' in
# the auto-zero switches. The clock and phase nets keep one from the latch outputs. Routed beside db, equalise gave it 2.9 fF
# against 0.3 fF on da, and each opening of the equaliser left the outputs about
# 24 mV apart.
BESIDE_OUTPUTS = ("clk", "equalise", "equaliseb", "az", "azb")
APART_STEPS = 2

# The neutralisers' gate rails are the preamplifier outputs, so the clocked nets
# that these cells do not join keep off them too.
OUTPUT_CELLS = ("Xneutralisera", "Xneutraliserb")
ORDER = ("ga", "inp", "da", "oa", "ob", "tail", "pbias", "equalise", "equaliseb", "az", "azb", "clk",
         "ibias", "outp", "outn", "vss", "vdd")

# ports of the block on the outline: side, layer and place along the side in um
EDGES = {
    "inp": ("bottom", "met3", -31.5),
    "inn": ("bottom", "met3", 31.5),
    "ibias": ("left", "met4", 88.2),
    "az": ("left", "met4", 146.3),
    "clk": ("right", "met4", 170.1),
    "outp": ("top", "met3", -24.5),
    "outn": ("top", "met3", -21.0),
    "vdd": ("top", "met3", 35.0),
    "vss": ("top", "met3", -35.0),
}
# Open stubs of these many grid steps on met4, or met3 where met4 has no room, trim
# two nets. The latch outputs reach
# the SR latch on one side of the axis, and the StrongARM latch turns the
# difference of their couplings into offset, so ob's stub is set by the offset
# without mismatch at the three corners rather than by the totals, and leaves ob
# about 1.3 fF heavier. db's stub brings its total to da's.
TRIM = {"ob": (30, 19), "db": (30,)}
PIN_LENGTH_UM = 1.0
USES = {"vdd": "POWER", "vss": "GROUND"}
ROUTING_MARGIN_NM = 190


@dataclass(frozen=True)
class Pin:
    instance: str
    port: str
    net: str
    shapes: tuple


def pins(plan, drawn, descriptions):
    """The metal of every instance port, placed, with the net that it joins."""
    found = []
    netlist = {instance.name: instance for instance in plan.netlist}
    lines = {name: (flattened(canvas, "met3"), flattened(canvas, "via2"))
             for name, canvas in drawn.items()}
    for placement in plan.placements:
        instance = netlist[placement.instance]
        canvas = drawn[placement.cell]
        order = descriptions[placement.cell].ports
        if len(order) != len(instance.nets):
            raise ValueError(f"{placement.instance} joins {len(instance.nets)} nets, "
                             f"its cell has {len(order)} ports")
        for port, net in zip(order, instance.nets):
            local = [(drawn_port.layer, as_kdb(drawn_port.box)) for drawn_port in canvas.ports
                     if drawn_port.name == port]

            # A cell's met3 lines that join its rails of the port are the port's too.
            met3, via2 = lines[placement.cell]
            rails = kdb.Region([box for layer, box in local if layer == "met2"])
            for polygon in met3.interacting(via2 & rails).each():
                local.append(("met3", polygon.bbox()))
            shapes = []
            for layer, box in local:
                placed = box.transformed(placement.trans)
                shapes.append((layer, Box(placed.left, placed.bottom, placed.right, placed.top)))
            if not shapes:
                raise ValueError(f"{placement.instance}: its cell draws no port {port}")
            found.append(Pin(placement.instance, port, net, tuple(shapes)))
    return found


def flattened(canvas, layer):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer))).merged()


def edge_pin(router, tech, outline, net):
    """The block's port of net: a wire from the outline's edge to a grid node, and its node."""
    side, layer, place = EDGES[net]
    index = router.LAYERS.index(layer)
    step = round(place / tech.DBU_UM / router.pitch)
    length = round(PIN_LENGTH_UM / tech.DBU_UM)
    half = router.width[layer] // 2
    if side in ("bottom", "top"):
        i = step
        j = router.j0 if side == "bottom" else router.j1
        x, y = router.position(i, j)
        if side == "bottom":
            box = Box(x - half, outline.y0, x + half, max(y + half, outline.y0 + length))
        else:
            box = Box(x - half, min(y - half, outline.y1 - length), x + half, outline.y1)
    else:
        j = step
        i = router.i0 if side == "left" else router.i1
        x, y = router.position(i, j)
        if side == "left":
            box = Box(outline.x0, y - half, max(x + half, outline.x0 + length), y + half)
        else:
            box = Box(min(x - half, outline.x1 - length), y - half, outline.x1, y + half)
    return layer, box, (index, i, j)


def build(comparator):
    """Place the floorplan's cells and route every net of the comparator."""
    tech = technologies.load(comparator.kit)
    descriptions = {cell.name: cell for cell in comparator.primitives() + comparator.cells()}
    drawn = floorplans.drawings(comparator)
    plan = floorplans.plan(comparator, drawn)
    problems = floorplans.check(plan)
    if problems:
        raise ValueError("the comparator floorplan fails its check: " + "; ".join(problems))
    outline = floorplans.outline(plan)

    canvas = Canvas(tech, NAME)
    floorplans.place_cells(canvas, plan, drawn)

    # keep every pad inside the floorplan's outline, so that the ports lie on its edge
    router = GridRouter(tech, outline.grown(-ROUTING_MARGIN_NM))
    for layer in ("met1", "met2", "met3", "met4", "via2", "via3"):
        router.obstruct(layer, flattened(canvas, layer))
    # Magic keeps unrelated met3 1.34 um from capm, further than the deck's spacing
    capm = flattened(canvas, "capm")
    router.obstruct("met3", capm, rule_nm(tech, "capm.11") + router.pad["met3"] // 2)
    router.obstruct("met4", capm)

    outlines = {placement.instance: placement.outline for placement in plan.placements}
    for net in CLOCKED:
        for instance in SHIELDED:
            router.keep_out(net, outlines[instance])
    joined = {instance.name: set(instance.nets) for instance in plan.netlist}
    for instance in OUTPUT_CELLS:
        for net in set(CLOCKED) - joined[instance]:
            router.keep_out(net, outlines[instance])
    quiet = plan.quiet
    for net in LOUD:
        for instance in plan.floating:
            router.keep_out(net, outlines[instance].grown(quiet))

    # terminals of each net
    terminals = {}
    for pin in pins(plan, drawn, descriptions):
        options = []
        layers = [layer for layer, _ in pin.shapes]
        for layer, box in pin.shapes:
            own_metal = kdb.Region()
            for other_layer, other in pin.shapes:
                if other_layer == layer:
                    own_metal.insert(as_kdb(other))
            options += router.accesses(pin.net, layer, box, own_metal)
        if not options:
            raise RoutingError(f"{pin.instance}.{pin.port} ({pin.net}) on "
                               f"{', '.join(sorted(set(layers)))} has no access")
        terminals.setdefault(pin.net, []).append((pin, options))
    edges = {}
    for net in PORTS:
        layer, box, node = edge_pin(router, tech, outline, net)
        index = node[0]
        claims = tuple((index, near) for near in router.nodes_near(box, router.reach[layer]))
        access = Access(node, ((layer, box),), claims)
        edges[net] = (layer, box)
        terminals.setdefault(net, []).append((None, [access]))
    for net, items in terminals.items():
        for _, options in items:
            router.reserve(net, options)

    # Route each matched pair as mirror images, and every other net as its own
    # image where its terminals allow, so that both nets of a pair meet the same
    # neighbours.
    partner = dict(MIRRORED)
    unrouted = set(terminals) - set(ORDER) - set(partner.values())
    if unrouted:
        raise RoutingError(f"no routing order for the nets {', '.join(sorted(unrouted))}")
    twins = {**dict(floorplans.TWINS), **{b: a for a, b in floorplans.TWINS}}
    for net in ORDER:
        items = terminals[net]
        if net in partner:
            other = terminals[partner[net]]
            router.route(net, [options for _, options in items],
                         mirror=(partner[net], [options for _, options in other]))
            if net == "da":
                for clocked in CLOCKED:
                    if clocked not in ("oa", "ob"):
                        router.keep_apart(clocked, ("da", "db"),
                                          APART_STEPS if clocked in LOUD else 1)
            continue
        places = {(pin.instance, pin.port): number
                  for number, (pin, _) in enumerate(items) if pin is not None}
        partners = []
        for pin, _ in items:
            if pin is None:
                partners.append(None)
            elif pin.instance in floorplans.ON_AXIS:
                partners.append(places[(pin.instance, pin.port)])
            else:
                partners.append(places.get((twins.get(pin.instance), pin.port)))
        router.route_symmetric(net, [options for _, options in items], partners)
        if net == "ob":
            for clocked in BESIDE_OUTPUTS:
                router.keep_apart(clocked, ("oa", "ob"))
    for net, stubs in TRIM.items():
        for steps in stubs:
            router.lengthen(net, steps, apart=set(CLOCKED) - {net})
    for route in router.routes:
        route.names = [f"{pin.instance}.{pin.port}" if pin else "the block's port"
                       for pin, _ in terminals[route.net]]
    router.draw(canvas)
    for net, (layer, box) in edges.items():
        canvas.port(net, layer, box)
    canvas.move_to_origin()
    return plan, router, canvas


def pin_problems(gds, ports, kit, name=NAME):
    """Ports of the subcircuit with no label in the top cell of gds, and labels of no port."""
    try:
        layout, cell = geometry.load_layout(gds, name)
    except geometry.GeometryError as error:
        raise ValueError(str(error)) from None
    tech = technologies.load(kit)
    labels = set()
    for number, datatype in tech.LABELS.values():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    problems = [f"port {port} has no label in {name}" for port in ports if port not in labels]
    problems += [f"label {label} in {name} is no port of the subcircuit"
                 for label in sorted(labels - set(ports))]
    return problems
