from dataclasses import dataclass

from lovprim.geometry import Box, snap_down, snap_up, to_nm
from lovprim.primitives.rings import draw_nwell_ring, draw_tap_ring, inner_clearance
from lovprim.primitives.routing import RailRouter

SUPPLY = {"nfet": "vss", "pfet": "vdd"}

# Keep the n-well this far from the nfet region's p+ tap ring.
WELL_GAP_UM = 1.0


@dataclass(frozen=True)
class Region:
    """The rows of one well, bottom up, and the twin nets of a mirrored cell.

    twins pairs each net of side a with its net of side b. Rails and met3
    lines of twins are then ordered as mirror images, side a's straps go
    left, side b's right, and every other strapped net gets a strap on each
    side.
    """

    device: str
    rows: tuple
    twins: tuple = ()


@dataclass
class DrawnRegion:
    rails: list
    diffusion: Box
    content: Box


def unique(nets):
    return list(dict.fromkeys(nets))


def arrange(nets, twins):
    """Nets of side a first, the rest, then side b's in the reverse order of their twins."""
    nets = unique(nets)
    paired = {net for pair in twins for net in pair}
    return ([a for a, _ in twins if a in nets] + [net for net in nets if net not in paired]
            + [b for _, b in reversed(twins) if b in nets])


def draw_region(canvas, router, region, start):
    """Draw the rows centred on x = 0 from start up, each with its rails, and strap them.

    Strip rails lie below a row and gate rails above it. A net with rails in
    more than one place is joined by a met1 strap left or right of the rows,
    on the side that region.twins gives, or else on alternate sides.
    """
    tech = canvas.tech
    n = canvas.nm
    supply = SUPPLY[region.device]
    first_rail = len(router.rails)
    top = start
    diffusion = content = None
    for index, row in enumerate(region.rows):
        # Let the twins trade places in every second row, since a rail further from
        # its row has longer drops crossing the rails between.
        twins = region.twins if index % 2 else tuple((b, a) for a, b in region.twins)
        strip_rails, edge = router.stack(list(reversed(arrange(row.strips, twins))), top, +1)
        x0 = -snap_down(tech, row.length(tech) // 2)
        geometry = row.draw(canvas, x0, edge + router.rail_gap + n("poly.8"))
        gate_rails, top = router.stack(arrange(row.gates, twins), geometry.extent.y1, +1)
        for column, net in zip(geometry.strip_metal, row.strips):
            router.drop(column, strip_rails[net])
        for pad, net in zip(geometry.gate_metal, row.gates):
            router.drop(pad, gate_rails[net])
        diffusion = geometry.diffusion if diffusion is None else diffusion.union(
            geometry.diffusion)
        content = geometry.extent if content is None else content.union(geometry.extent)
    rails = router.rails[first_rail:]

    # straps joining the rails of each net, the supply through the ring
    pitch = router.column_width + router.rail_gap
    start_x = router.column_width // 2 + 2 * router.rail_gap
    strapped = [net for net in unique(rail.net for rail in rails)
                if net != supply and sum(rail.net == net for rail in rails) > 1]
    if region.twins:
        paired = {net for pair in region.twins for net in pair}
        middle = [net for net in strapped if net not in paired]
        left = [a for a, _ in region.twins if a in strapped] + middle
        right = [b for _, b in region.twins if b in strapped] + middle
    else:
        left, right = strapped[0::2], strapped[1::2]
    for side, nets in ((-1, left), (+1, right)):
        for index, net in enumerate(nets):
            if side < 0:
                x = diffusion.x0 - start_x - index * pitch
            else:
                x = diffusion.x1 + start_x + index * pitch
            router.strap(snap_down(tech, x), [rail for rail in rails if rail.net == net])
    for rail in rails:
        content = content.union(router.box(rail))
    return DrawnRegion(rails, diffusion, content)


def ring_inner(canvas, drawn, device):
    return drawn.diffusion.grown(inner_clearance(canvas, device)).union(
        drawn.content.grown(canvas.nm("li.3")))


def draw_ring(canvas, router, drawn, device, ring_width):
    """Ring a drawn region on its supply, and drop the supply's rails onto the ring."""
    inner = ring_inner(canvas, drawn, device)
    net = SUPPLY[device]
    if device == "pfet":
        ring = draw_nwell_ring(canvas, inner, ring_width, net)
    else:
        ring = draw_tap_ring(canvas, inner, ring_width, net)
    for index, side in enumerate(ring.sides):
        canvas.port(net, "met1", side, label=index == 0)
    for rail in drawn.rails:
        if rail.net == net:
            for side in ring.sides[2:]:
                router.via_at(side.cx, rail)
    return ring


def crossing_xs(tech, canvas, count):
    """x of count met3 lines centred on the axis, one met3 pitch apart."""
    n = canvas.nm
    width = max(n("m3.1"), n("via2.1a") + 2 * n("m3.4"))
    pitch = snap_up(tech, width + n("m3.2"))
    return [snap_down(tech, (2 * index - count + 1) * pitch // 2) for index in range(count)]


def join_regions(canvas, router, lower, upper, nets):
    """A met3 line for each net from its top rail in lower to its bottom rail in upper."""
    tech = canvas.tech
    n = canvas.nm
    via = n("via2.1a")
    reach = via // 2 + n("via2.5")
    half = max(n("m3.1"), via + 2 * n("m3.4")) // 2
    for net, x in zip(nets, crossing_xs(tech, canvas, len(nets))):
        low = [rail for rail in lower.rails if rail.net == net]
        high = [rail for rail in upper.rails if rail.net == net]
        if not low or not high:
            raise ValueError(f"{canvas.name}: net {net} has no rail in both wells")
        ends = (max(low, key=lambda rail: rail.cy), min(high, key=lambda rail: rail.cy))
        for rail in ends:
            rail.xs.append(x)
            canvas.box("met2", Box(x - reach, rail.y0, x + reach, rail.y1))
            canvas.box("via2", Box(x - via // 2, rail.cy - via // 2,
                                   x + via // 2, rail.cy + via // 2))
        y0 = ends[0].cy - via // 2 - n("m3.4")
        y1 = ends[1].cy + via // 2 + n("m3.4")
        canvas.box("met3", Box(x - half, y0, x + half, y1))


def draw_wells(canvas, nfet, pfet, ports, ring_width_um, probes=()):
    """Draw an nfet region in a tap ring with a pfet region in an n-well ring above it.

    Nets with rails in both wells are joined on met3 between them. Rails of
    the ports carry their pins; each net of probes gets a text on the kit's
    text layer so that the geometric check can name it.
    """
    tech = canvas.tech
    n = canvas.nm
    ring_width = to_nm(tech, ring_width_um)
    router = RailRouter(canvas)

    lower = draw_region(canvas, router, nfet, 0)
    low_ring = draw_ring(canvas, router, lower, "nfet", ring_width)

    # The upper region's ring hole starts li.3 under its first rail, and its
    # n-well reaches diff/tap.19 past the ring.
    floor = (low_ring.outer.y1 + to_nm(tech, WELL_GAP_UM) + n("diff/tap.19") + ring_width
             + n("li.3") - router.rail_gap)
    upper = draw_region(canvas, router, pfet, snap_up(tech, floor))
    nets = [net for net in arrange((rail.net for rail in lower.rails), nfet.twins)
            if net in {rail.net for rail in upper.rails}]
    join_regions(canvas, router, lower, upper, nets)
    draw_ring(canvas, router, upper, "pfet", ring_width)

    router.draw(ports)
    for net in probes:
        rail = next((rail for rail in router.rails if rail.net == net), None)
        if rail is None:
            raise ValueError(f"{canvas.name}: no rail of net {net} to name")
        canvas.probe(net, router.box(rail))
    canvas.box("hvi", canvas.bbox().grown(n("hvi.enclosure")))
    canvas.move_to_origin()
    return canvas, lower, upper


def list_fingers(rows, terminals):
    """Every finger as name, drain, gate, source, kind, w and l, row by row.

    terminals gives each device's drain, gate and source; a dummy takes its
    strips as they lie.
    """
    found = []
    for row in rows:
        for finger in row.fingers():
            if finger.device == "dummy":
                drain, gate, source = finger.left, finger.gate, finger.right
            else:
                drain, gate, source = terminals[finger.device][:3]
            found.append((finger.device, drain, gate, source, row.device, row.w, row.l))
    return found


def subcircuit(tech, name, ports, fingers):
    """One line per finger, a device of several fingers and the dummies numbered."""
    counts = {}
    for device, *_ in fingers:
        counts[device] = counts.get(device, 0) + 1
    lines = [f".subckt {name} {' '.join(ports)}"]
    seen = {}
    for device, drain, gate, source, kind, w, l in fingers:
        # Leave out a dummy with every terminal on the supply. It does nothing in a
        # simulation but cost time, and LVS drops it from the layout as shorted.
        if device == "dummy" and drain == gate == source == SUPPLY[kind]:
            continue
        label = f"dummy{kind[0]}" if device == "dummy" else device
        seen[label] = seen.get(label, 0) + 1
        if device == "dummy" or counts[device] > 1:
            label += str(seen[label])
        lines.append(f"X{label} {drain} {gate} {source} {SUPPLY[kind]} {tech.DEVICES[kind]} "
                     f"w={w:g} l={l:g}")
    lines.append(f".ends {name}")
    return lines


def intent(cell, primitive, ports, probes, rows, fingers, groups=(), balanced=()):
    """The intent file of a two-well cell, its dummies listed one by one."""
    devices = {}
    dummies = []
    for name, drain, gate, source, kind, w, l in fingers:
        if name == "dummy":
            entry = {"drain": drain, "gate": gate, "source": source}
            if entry not in dummies:
                dummies.append(entry)
            continue
        device = devices.setdefault(name, {"drain": drain, "gate": gate, "source": source,
                                           "body": SUPPLY[kind], "fingers": 0, "w": 0,
                                           "l": l, "kind": kind})
        device["fingers"] += 1
        device["w"] += w
    rings = []
    for device, kind, net in (("nfet", "tap", "vss"), ("pfet", "nwell", "vdd")):
        rings.append({"name": device, "kind": kind, "net": net,
                      "layers": ["tap", "li1", "met1"],
                      "guards": [name for name, entry in devices.items()
                                 if entry["kind"] == device]})
    for entry in devices.values():
        del entry["kind"]
    result = {
        "cell": cell,
        "primitive": primitive,
        "ports": list(ports),
        "probes": list(probes),
        "devices": devices,
        "groups": [{"name": name, "devices": list(members)} for name, members in groups],
        "rows": [{"index": index, "fingers": list(row.devices)}
                 for index, row in enumerate(rows)],
        "dummies": dummies,
        "rings": rings,
    }
    if balanced:
        result["balanced"] = [list(names) for names in balanced]
    return result
