from lovprim.primitives.routing import RailRouter


def terminals(finger, sources=("s", "body")):
    """Drain and source of a finger: the source is the shared or off-rail strip."""
    if finger.left in sources and finger.right not in sources:
        return finger.right, finger.left
    return finger.left, finger.right


def subcircuit(name, ports, model, l, fingers):
    """A subcircuit with one line per finger, each given as prefix, drain, gate, source, w."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for prefix, drain, gate, source, w in fingers:
        counts[prefix] = counts.get(prefix, 0) + 1
        lines.append(f"X{prefix}{counts[prefix]} {drain} {gate} {source} body {model} "
                     f"w={w:g} l={l:g}")
    lines.append(f".ends {name}")
    return lines


def draw_rows(canvas, rows, strip_nets, gate_nets, straps_left, straps_right):
    """Draw the rows of a matched primitive and route them on met2.

    Strip rails lie on the side of a row away from its gate contacts and gate
    rails on the side of them. A net with rails in more than one place is
    joined by a met1 strap on the left or right of the rows.
    """
    router = RailRouter(canvas)

    # rows with gate rails on the side of their contacts and strip rails opposite
    geometries = []
    rails = []
    top = 0
    for index, row in enumerate(rows):
        flip = index % 2 == 1
        strip_order = [net for net in strip_nets if net in row.strips]
        gate_order = [net for net in gate_nets if net in row.gates]
        if index == 0:
            geometry = row.draw(canvas, 0, 0)
            strip_rails, _ = router.stack(strip_order, geometry.extent.y0, -1)
            gate_rails, top = router.stack(gate_order, geometry.extent.y1, +1)
            gate_reach = geometry.extent.y1 - geometry.diffusion.y1
            end_reach = geometry.diffusion.y0 - geometry.extent.y0
        elif flip:
            gate_rails, edge = router.stack(list(reversed(gate_order)), top, +1)
            geometry = row.draw(canvas, 0, edge + router.rail_gap + gate_reach, flip=True)
            strip_rails, top = router.stack(strip_order, geometry.extent.y1, +1)
        else:
            strip_rails, edge = router.stack(list(reversed(strip_order)), top, +1)
            geometry = row.draw(canvas, 0, edge + router.rail_gap + end_reach)
            gate_rails, top = router.stack(gate_order, geometry.extent.y1, +1)
        for column, net in zip(geometry.strip_metal, row.strips):
            router.drop(column, strip_rails[net])
        for pad, net in zip(geometry.gate_metal, row.gates):
            router.drop(pad, gate_rails[net])
        geometries.append(geometry)
        rails.append(list(strip_rails.values()) + list(gate_rails.values()))

    # straps joining the rails of each net
    diffusion = geometries[0].diffusion
    for geometry in geometries[1:]:
        diffusion = diffusion.union(geometry.diffusion)
    pitch = router.column_width + router.rail_gap
    start = router.column_width // 2 + 2 * router.rail_gap
    for side, nets in ((-1, straps_left), (+1, straps_right)):
        for index, net in enumerate(nets):
            joined = [rail for row_rails in rails for rail in row_rails if rail.net == net]
            if len(joined) < 2:
                continue
            if side < 0:
                x = diffusion.x0 - start - index * pitch
            else:
                x = diffusion.x1 + start + index * pitch
            router.strap(x, joined)

    return router, diffusion
