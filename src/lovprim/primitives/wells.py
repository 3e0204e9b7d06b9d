from dataclasses import dataclass, field

from lovprim.geometry import Box, snap_down, snap_up, to_nm
from lovprim.primitives.rings import draw_nwell_ring, draw_tap_ring, inner_clearance
from lovprim.primitives.routing import RailRouter

SUPPLY = {"nfet": "vss", "pfet": "vdd"}

# Keep the n-well this far from the nfet region's p+ tap ring.
WELL_GAP_UM = 1.0


@dataclass(frozen=True)
class Region:
    """The rows of one well, bottom up, and the twin nets of a mirrored cell.

    twins pairs each net of side a with its net of side b. A row followed by
    its twin, the same row with each twin net swapped, is drawn upside down
    above it, so that the two face each other across their gate rails and
    the rails of twin nets lie as mirror images. Without twins every row
    keeps its gate contacts above it and strapped nets take alternate sides.
    """

    device: str
    rows: tuple
    twins: tuple = ()


@dataclass
class DrawnRegion:
    rails: list
    diffusion: Box
    content: Box
    groups: list = field(default_factory=list)
    split: set = field(default_factory=set)


def unique(nets):
    return list(dict.fromkeys(nets))


def arrange(nets, twins):
    """Nets of side a first, the rest, then side b's in the reverse order of their twins."""
    nets = unique(nets)
    paired = {net for pair in twins for net in pair}
    return ([a for a, _ in twins if a in nets] + [net for net in nets if net not in paired]
            + [b for _, b in reversed(twins) if b in nets])


def twin_of(net, twins):
    for a, b in twins:
        if net == a:
            return b
        if net == b:
            return a
    return net


def outward(nets, twins, supply):
    """Rails of a row from the row outward: its twin nets, the other nets, the supply.

    The twin nets nest as arrange() orders them, so that the rails beside
    each twin's are the mirror images of those beside its twin's. The
    supply outermost parts the rails of neighbouring groups.
    """
    nets = unique(nets)
    paired = {net for pair in twins for net in pair}
    order = arrange([net for net in nets if net in paired], twins)
    order += [net for net in nets if net not in paired and net != supply]
    return order + [net for net in nets if net == supply]


def mirrors(row, twin, twins):
    """Whether twin is row with each twin net swapped."""
    return (twin is not None and (twin.device, twin.w, twin.l) == (row.device, row.w, row.l)
            and twin.strips == tuple(twin_of(net, twins) for net in row.strips)
            and twin.gates == tuple(twin_of(net, twins) for net in row.gates))


def connect(router, geometry, row, strip_rails, gate_rails, xs):
    """Drop each strip and gate of a drawn row onto its rail, noting the x of each drop."""
    for column, net in zip(geometry.strip_metal, row.strips):
        router.drop(column, strip_rails[net])
        xs.setdefault(net, []).append(column.cx)
    for pad, net in zip(geometry.gate_metal, row.gates):
        router.drop(pad, gate_rails[net])
        xs.setdefault(net, []).append(pad.cx)


def place_rows(canvas, router, region, start):
    """Draw the rows from start up with their rails, a row and its facing twin as one group.

    Strip rails lie beyond a row's diffusion and gate rails beyond its gate
    contacts. Returns each group as its rails and the x of every drop by
    net, then the diffusion and the content.
    """
    tech = canvas.tech
    n = canvas.nm
    supply = SUPPLY[region.device]
    twins = region.twins
    rows = list(region.rows)
    groups = []
    diffusion = content = None
    top = start
    index = 0
    while index < len(rows):
        row = rows[index]
        twin = rows[index + 1] if index + 1 < len(rows) else None
        paired = bool(twins) and mirrors(row, twin, twins)
        first = len(router.rails)
        xs = {}
        if twins:
            strips = outward(row.strips, twins, supply)
            gates = outward(row.gates, twins, supply)
        else:
            strips, gates = unique(row.strips), unique(row.gates)
        own = [net for net in gates
               if not paired or twin_of(net, twins) != net or net == supply]

        x0 = -snap_down(tech, row.length(tech) // 2)
        strip_rails, edge = router.stack(list(reversed(strips)), top, +1)
        geometry = row.draw(canvas, x0, edge + router.rail_gap + n("poly.8"))
        gate_rails, top = router.stack(own, geometry.extent.y1, +1)
        drawn = [geometry]

        # The twin lies upside down above. Between their supply rails the two rows share
        # the gate rails of the other nets that are their own twins, since at such a gate
        # both hold the same net and their drops meet on one rail. A shared rail then lies
        # as far from either row, as a clock's must for its coupling to twin nets to match.
        if paired:
            shared, top = router.stack([net for net in gates if net not in own], top, +1)
            gate_rails.update(shared)
            twin_gate_rails, edge = router.stack(
                [twin_of(net, twins) for net in reversed(own)], top, +1)
            twin_gate_rails.update(shared)
            reach = geometry.extent.y1 - geometry.diffusion.y1
            flipped = twin.draw(canvas, x0, edge + router.rail_gap + reach, flip=True)
            twin_strip_rails, top = router.stack(
                [twin_of(net, twins) for net in strips], flipped.extent.y1, +1)
            connect(router, flipped, twin, twin_strip_rails, twin_gate_rails, xs)
            drawn.append(flipped)
        connect(router, geometry, row, strip_rails, gate_rails, xs)

        for each in drawn:
            diffusion = each.diffusion if diffusion is None else diffusion.union(each.diffusion)
            content = each.extent if content is None else content.union(each.extent)
        groups.append((router.rails[first:], xs))
        index += 2 if paired else 1
    return groups, diffusion, content


def twin_straps(groups, twins, supply):
    """The straps of a region with twins, each as its side, net and rails, nearest first.

    Also returns the twin nets whose rails the straps leave in more than one
    set. A twin of side a goes left and its twin right, unless every drop of the
    pair in a group lies on one side of the axis. The pair's rails in that
    group then go to the other side, so that each crosses the axis where the
    pair's met3 lines land as mirror images, and the rails of the two twins
    have one length. Where the sides of a pair change from one group to the
    next, each twin starts a new strap. Every other net gets a strap on each
    side, nearest the rows, so that its long straps lie beside those of the
    twins as little as they can. The twins follow, the twin of each side
    first.
    """
    found = {}
    runs = {}
    last = {}
    for rails, xs in groups:
        for rail in rails:
            net = rail.net
            if net == supply:
                continue
            twin = twin_of(net, twins)
            if twin == net:
                sides = (-1, +1)
            else:
                drops = xs.get(net, []) + xs.get(twin, [])
                if all(x < 0 for x in drops):
                    rule = sides = (+1,)
                elif all(x > 0 for x in drops):
                    rule = sides = (-1,)
                else:
                    rule = (-1, +1)
                    sides = (-1,) if any(net == a for a, _ in twins) else (+1,)
                if last.get(net, rule) != rule:
                    runs[net] = runs.get(net, 0) + 1
                last[net] = rule
            for side in sides:
                found.setdefault((side, net, runs.get(net, 0)), []).append(rail)
    keys = [net for _, net, _ in found if twin_of(net, twins) != net]
    split = {net for net in keys if keys.count(net) > 1}

    straps = []
    for side in (-1, +1):
        order = [net for pair in twins for net in (pair if side < 0 else reversed(pair))]
        order = [net for net in unique(net for each, net, _ in found if each == side)
                 if net not in order] + order
        straps += [(side, net, found[key]) for net in order for key in found
                   if key[:2] == (side, net) and len(found[key]) > 1]
    return straps, split


def draw_region(canvas, router, region, start):
    """Draw the rows centred on x = 0 from start up, each with its rails, and strap them.

    A net with rails in more than one place is joined by a met1 strap left
    or right of the rows, on alternate sides, or as twin_straps places them
    in a region with twins. There a strap takes the column nearest the rows
    that no other strap holds over its height.
    """
    tech = canvas.tech
    supply = SUPPLY[region.device]
    groups, diffusion, content = place_rows(canvas, router, region, start)
    rails = [rail for group, _ in groups for rail in group]

    # straps joining the rails of each net, the supply through the ring
    split = set()
    if region.twins:
        straps, split = twin_straps(groups, region.twins, supply)
    else:
        strapped = [net for net in unique(rail.net for rail in rails)
                    if net != supply and sum(rail.net == net for rail in rails) > 1]
        straps = [(-1 if index % 2 == 0 else +1, net, [rail for rail in rails if rail.net == net])
                  for index, net in enumerate(strapped)]
    pitch = router.column_width + router.rail_gap
    start_x = router.column_width // 2 + 2 * router.rail_gap
    clearance = router.via // 2 + router.m1_end + canvas.nm("m1.2")
    columns = {-1: [], +1: []}
    for side, net, joined in straps:
        span = (min(rail.cy for rail in joined) - clearance,
                max(rail.cy for rail in joined) + clearance)
        held = columns[side]
        index = len(held)
        if region.twins:
            index = next((index for index, spans in enumerate(held)
                          if all(span[1] <= low or high <= span[0] for low, high in spans)),
                         len(held))
        if index == len(held):
            held.append([])
        held[index].append(span)
        if side < 0:
            x = diffusion.x0 - start_x - index * pitch
        else:
            x = diffusion.x1 + start_x + index * pitch
        router.strap(snap_down(tech, x), joined)
    for rail in rails:
        content = content.union(router.box(rail))
    if region.twins:
        # Keep the ring as far from the outer straps as the inner straps are from the
        # rows, since the outer twin of a pair strapped on one side would otherwise
        # take more of the ring's capacitance.
        content = content.grown(2 * router.rail_gap - canvas.nm("li.3"), 0)
    return DrawnRegion(rails, diffusion, content, [group for group, _ in groups], split)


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


def join_regions(canvas, router, lower, upper, nets, climb=False):
    """A met3 line for each net from its top rail in lower to its bottom rail in upper.

    With climb the line goes on up to the net's lowest rail in each row group
    of upper. That joins the sets of rails that twin_straps leaves apart, and
    takes the lines of two twins up to the same rows.
    """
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
        ends = [max(low, key=lambda rail: rail.cy)]
        if climb:
            for group in upper.groups:
                found = [rail for rail in group if rail.net == net]
                if found:
                    ends.append(min(found, key=lambda rail: rail.cy))
        else:
            ends.append(min(high, key=lambda rail: rail.cy))
        for rail in ends:
            rail.xs.append(x)
            canvas.box("met2", Box(x - reach, rail.y0, x + reach, rail.y1))
            canvas.box("via2", Box(x - via // 2, rail.cy - via // 2,
                                   x + via // 2, rail.cy + via // 2))
        y0 = ends[0].cy - via // 2 - n("m3.4")
        y1 = max(rail.cy for rail in ends) + via // 2 + n("m3.4")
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
    # Only the met3 lines join rails that the straps leave apart, and only in the upper well.
    apart = sorted(lower.split | (upper.split - set(nets)))
    if apart:
        raise ValueError(f"{canvas.name}: the straps leave the rails of {', '.join(apart)} "
                         "apart where no met3 line joins them")
    join_regions(canvas, router, lower, upper, nets, climb=bool(pfet.twins))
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
