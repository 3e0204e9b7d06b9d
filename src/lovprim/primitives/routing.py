import heapq
from dataclasses import dataclass, field

import klayout.db as kdb

from lovprim.geometry import Box, rule_nm, snap_down


@dataclass
class Rail:
    """A horizontal met2 rail that collects via1 drops from met1 columns."""

    net: str
    y0: int
    y1: int
    xs: list = field(default_factory=list)

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2


class RailRouter:
    """Stacks met2 rails beside a row and drops met1 columns onto them."""

    def __init__(self, canvas):
        self.canvas = canvas
        n = canvas.nm
        self.via = n("via.1a")
        self.m1_end = n("via.5a")
        self.m1_side = n("via.4a")
        self.m2_end = n("m2.5")
        self.rail_height = self.via + 2 * self.m2_end
        # stubs from both sides end at the rail edges, so keep 40 nm over the spacing
        self.rail_gap = max(n("m2.2"), n("m1.2")) + 40
        self.column_width = self.via + 2 * self.m1_side
        self.rails = []

    def stack(self, nets, start, direction):
        """Rails for nets, the first a gap from start, stacked up (+1) or down (-1)."""
        placed = {}
        edge = start
        for net in nets:
            if direction > 0:
                rail = Rail(net, edge + self.rail_gap, edge + self.rail_gap + self.rail_height)
                edge = rail.y1
            else:
                rail = Rail(net, edge - self.rail_gap - self.rail_height, edge - self.rail_gap)
                edge = rail.y0
            self.rails.append(rail)
            placed[net] = rail
        return placed, edge

    def drop(self, column, rail):
        """Extend a met1 column from its box to a via1 on the rail."""
        x = column.cx
        half = self.column_width // 2
        via = Box(x - self.via // 2, rail.cy - self.via // 2,
                  x + self.via // 2, rail.cy + self.via // 2)
        reach = via.grown(0, self.m1_end)
        metal = Box(x - half, min(column.y0, reach.y0), x + half, max(column.y1, reach.y1))
        self.canvas.box("met1", metal)
        self.via_at(x, rail)

    def strap(self, x, rails):
        """A vertical met1 strap at x joining rails of one net."""
        half = self.column_width // 2
        low = min(rail.cy for rail in rails)
        high = max(rail.cy for rail in rails)
        reach = self.via // 2 + self.m1_end
        self.canvas.box("met1", Box(x - half, low - reach, x + half, high + reach))
        for rail in rails:
            self.via_at(x, rail)

    def box(self, rail):
        reach = self.via // 2 + self.m2_end
        return Box(min(rail.xs) - reach, rail.y0, max(rail.xs) + reach, rail.y1)

    def extent(self):
        boxes = [self.box(rail) for rail in self.rails]
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def via_at(self, x, rail):
        self.canvas.box("via1", Box(x - self.via // 2, rail.cy - self.via // 2,
                                    x + self.via // 2, rail.cy + self.via // 2))
        rail.xs.append(x)

    def draw(self, ports, names=None):
        """Draw every rail; rails of a port net carry its pin, the first its label.

        names maps a rail's net to the port name that it carries, where they differ.
        """
        labelled = set()
        for rail in self.rails:
            box = self.box(rail)
            net = (names or {}).get(rail.net, rail.net)
            if net in ports:
                self.canvas.port(net, "met2", box, label=net not in labelled)
                labelled.add(net)
            else:
                self.canvas.box("met2", box)


@dataclass(frozen=True)
class Access:
    """A via stack from a pin up to a grid node, and the nodes that its shapes crowd."""

    node: tuple
    shapes: tuple
    claims: tuple


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    accesses: list = field(default_factory=list)
    unmirrored: list = field(default_factory=list)
    names: list = field(default_factory=list)


class RoutingError(ValueError):
    pass


UP = {"met1": "via1", "met2": "via2", "met3": "via3"}
ABOVE = {"via1": "met2", "via2": "met3", "via3": "met4"}


class GridRouter:
    """A maze router on met3, run vertically, and met4, run horizontally, over one grid.

    Node (layer, i, j) lies at (i * pitch, j * pitch), so the grid is its own
    mirror image about x = 0. Every net's wires are of the least width, and at a
    pitch of 0.7 um the pads of two nets on neighbouring nodes keep their
    spacing, so that nets only need to own their nodes. Pins on met1 and met2
    are reached by stacked vias up to met3, and pins on met3 by a via up to met4.
    """

    LAYERS = ("met3", "met4")
    COSTS = {"along": 10, "across": 40, "via": 60, "crowd": 300}

    def __init__(self, tech, area, pitch_um=0.7):
        self.tech = tech
        self.pitch = round(pitch_um / tech.DBU_UM)
        self.i0 = -(-area.x0 // self.pitch)
        self.i1 = area.x1 // self.pitch
        self.j0 = -(-area.y0 // self.pitch)
        self.j1 = area.y1 // self.pitch
        n = lambda key: rule_nm(tech, key)
        self.width = {"met3": n("m3.1"), "met4": n("m4.1")}
        self.space = {"met1": n("m1.2"), "met2": n("m2.2"), "met3": n("m3.2"),
                      "met4": n("m4.2")}
        self.area = {"met3": round(tech.RULES["m3.6"] / tech.DBU_UM ** 2),
                     "met4": round(tech.RULES["m4.4a"] / tech.DBU_UM ** 2)}
        self.cut = {"via1": n("via.1a"), "via2": n("via2.1a"), "via3": n("via3.1")}
        # enclosure of each cut by the metal below and above it: all round, and along one axis
        self.below = {"via1": (n("via.4a"), n("via.5a")), "via2": (n("via2.4"), n("via2.5")),
                      "via3": (n("via3.4"), n("via3.5"))}
        self.above = {"via1": (n("m2.4"), n("m2.5")), "via2": (n("m3.4"), n("m3.4")),
                      "via3": (n("m4.3"), n("m4.3"))}
        self.pad = {"met2": self.cut["via2"] + 2 * self.below["via2"][1],
                    "met3": self.cut["via3"] + 2 * self.below["via3"][1],
                    "met4": self.cut["via3"] + 2 * self.above["via3"][1]}
        self.reach = {layer: self.space[layer] + max(self.pad[layer], self.width[layer]) // 2
                      for layer in self.LAYERS}
        if self.pitch < max(self.pad[layer] + self.space[layer] for layer in self.LAYERS):
            raise RoutingError(f"a pitch of {pitch_um} um does not part the pads of two nets")
        self.blocked = (set(), set())
        self.owner = ({}, {})
        self.reserved = ({}, {})
        self.keepouts = {}
        self.obstacles = {}
        self.routes = []

    # grid

    def position(self, i, j):
        return i * self.pitch, j * self.pitch

    def inside(self, i, j):
        return self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1

    def nodes_near(self, box, margin):
        """Grid nodes closer than margin to box."""
        i_low = -(-(box.x0 - margin + 1) // self.pitch)
        i_high = (box.x1 + margin - 1) // self.pitch
        j_low = -(-(box.y0 - margin + 1) // self.pitch)
        j_high = (box.y1 + margin - 1) // self.pitch
        return [(i, j) for i in range(max(i_low, self.i0), min(i_high, self.i1) + 1)
                for j in range(max(j_low, self.j0), min(j_high, self.j1) + 1)]

    # obstacles

    def obstruct(self, layer, region, margin=None):
        """Keep every net's wires and pads on layer a spacing, or margin, from region."""
        self.obstacles[layer] = (self.obstacles.get(layer, kdb.Region()) + region).merged()
        if layer not in self.LAYERS:
            return
        index = self.LAYERS.index(layer)
        margin = self.reach[layer] if margin is None else margin
        for polygon in region.merged().each():
            box = polygon.bbox()
            for node in self.nodes_near(Box(box.left, box.bottom, box.right, box.top), margin):
                if polygon.is_box() or self.touches(polygon, node, margin):
                    self.blocked[index].add(node)

    def touches(self, polygon, node, margin):
        x, y = self.position(*node)
        probe = kdb.Region(kdb.Box(x - margin + 1, y - margin + 1, x + margin - 1, y + margin - 1))
        return not (probe & kdb.Region(polygon)).is_empty()

    def keep_out(self, net, box):
        """Keep net's wires and pads off box on both layers."""
        nodes = self.keepouts.setdefault(net, set())
        for layer in self.LAYERS:
            nodes.update((self.LAYERS.index(layer), node)
                         for node in self.nodes_near(box, self.reach[layer]))

    def keep_apart(self, net, others, steps=1):
        """Keep net's wires on both layers more than steps grid steps from the others' routes."""
        nodes = self.keepouts.setdefault(net, set())
        for route in self.routes:
            if route.net not in others:
                continue
            for _, i, j in route.nodes:
                for di in range(-steps, steps + 1):
                    for dj in range(-steps, steps + 1):
                        nodes.update((index, (i + di, j + dj)) for index in range(2))

    def free(self, net, index, node):
        if not self.inside(*node) or node in self.blocked[index]:
            return False
        if (index, node) in self.keepouts.get(net, ()):
            return False
        return self.owner[index].get(node, net) == net

    def clear(self, layer, region, own=None):
        """No obstacle of layer, other than own metal, within a spacing of region."""
        others = self.obstacles.get(layer)
        if others is None:
            return True
        if own is not None:
            others = others - own
        return (region.sized(self.space[layer] - 1) & others).is_empty()

    # pin access

    def accesses(self, net, layer, box, own=None):
        """Every via stack onto the pin box of layer at a grid column or row.

        A horizontal pin takes vias on the grid's columns at its centre line and
        a vertical one on the rows, and each also one at its centre. own is the
        pin's own metal on its layer, which a pad on the pin may touch.
        """
        horizontal = box.width >= box.height
        centre = (snap_down(self.tech, box.cx), snap_down(self.tech, box.cy))
        if horizontal:
            places = [(line * self.pitch, centre[1])
                      for line in range(-(-box.x0 // self.pitch), box.x1 // self.pitch + 1)]
        else:
            places = [(centre[0], line * self.pitch)
                      for line in range(-(-box.y0 // self.pitch), box.y1 // self.pitch + 1)]
        found = []
        for x, y in places + [centre]:
            columns = {x // self.pitch, -(-x // self.pitch)}
            rows = {y // self.pitch, -(-y // self.pitch)}
            for node in sorted((i, j) for i in columns for j in rows):
                access = self.access_at(net, layer, box, own, x, y, node, horizontal)
                if access is not None:
                    found.append(access)
        return found

    def access_at(self, net, layer, box, own, x, y, node, horizontal):
        top = "met4" if layer == "met3" else "met3"
        stack = ["via1", "via2"] if layer == "met1" else [UP[layer]]
        shapes = []

        # a pad on the pin where it is too narrow or short for the first via
        cut = self.cut[stack[0]]
        via = Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
        metal = self.enclosed(box, via, *self.below[stack[0]], horizontal)
        if metal is None:
            return None
        if metal != box:
            if not self.clear(layer, kdb.Region(as_kdb(metal)), own):
                return None
            shapes.append((layer, metal))

        # cuts and the pads between them
        for cut_layer in stack:
            size = self.cut[cut_layer]
            shapes.append((cut_layer, Box(x - size // 2, y - size // 2,
                                          x + size // 2, y + size // 2)))
            above = ABOVE[cut_layer]
            if above != top:
                half = self.pad["met2"] // 2
                pad = Box(x - half, y - half, x + half, y + half)
                if not self.clear(above, kdb.Region(as_kdb(pad))):
                    return None
                shapes.append((above, pad))

        # stub on the top metal to the node, long enough for the least area
        if not self.inside(*node):
            return None
        index = self.LAYERS.index(top)
        half = max(self.pad[top], self.width[top]) // 2
        nx, ny = self.position(*node)
        stub = Box(min(x, nx) - half, min(y, ny) - half, max(x, nx) + half, max(y, ny) + half)
        short = -(-self.area[top] // (2 * half))
        short += short % 2
        if horizontal and stub.height < short:
            grow = short - stub.height
            stub = Box(stub.x0, stub.y0 - grow // 2, stub.x1, stub.y1 + grow - grow // 2)
        elif not horizontal and stub.width < short:
            grow = short - stub.width
            stub = Box(stub.x0 - grow // 2, stub.y0, stub.x1 + grow - grow // 2, stub.y1)
        stub = Box(snap_down(self.tech, stub.x0), snap_down(self.tech, stub.y0),
                   -snap_down(self.tech, -stub.x1), -snap_down(self.tech, -stub.y1))
        if not self.clear(top, kdb.Region(as_kdb(stub))):
            return None
        shapes.append((top, stub))
        claims = tuple((index, near) for near in self.nodes_near(stub, self.reach[top]))
        if not all(self.free(net, *claim) for claim in claims):
            return None
        return Access((index, *node), tuple(shapes), claims)

    def enclosed(self, box, via, short, long, horizontal):
        """The pin's metal with a pad added where it is too narrow or short to hold the via."""
        inside = Box(via.x0 - long, via.y0 - short, via.x1 + long, via.y1 + short) \
            if horizontal else Box(via.x0 - short, via.y0 - long, via.x1 + short, via.y1 + long)
        if (inside.x0 >= box.x0 and inside.x1 <= box.x1 and inside.y0 >= box.y0
                and inside.y1 <= box.y1):
            return box
        return via.grown(long)

    def reserve(self, net, accesses):
        """Make other nets pay to cross the nodes that net's pins may need."""
        for access in accesses:
            for index, node in access.claims:
                self.reserved[index].setdefault(node, set()).add(net)

    # routing

    def usable(self, net, access):
        return all(self.free(net, *claim) for claim in access.claims)

    def route(self, net, terminals, mirror=None):
        """Join net's terminals, each a list of accesses, and own the nodes used.

        With mirror, a net name and its terminals in the same order, every node
        and access of net must have a free mirror image for the other net, and
        the other net is drawn as that image. A terminal pair with no mirrored
        accesses is joined afterwards, to each net apart, and listed in the
        route's unmirrored terminals.
        """
        paired, apart = self.narrow(net, terminals, mirror)
        route = Route(net)
        self.join(net, route, paired, mirror)
        if not mirror:
            self.routes.append(route)
            return route
        image = self.reflect(route, mirror[0])
        image.accesses = [(pair, None) for _, pair in route.accesses]
        route.accesses = [(access, None) for access, _ in route.accesses]
        self.own(mirror[0], image)
        for number in apart:
            self.join(net, route, [[(access, None) for access in terminals[number]]],
                      None, start=False)
            self.join(mirror[0], image, [[(access, None) for access in mirror[1][number]]],
                      None, start=False)
            route.unmirrored.append(number)
            image.unmirrored.append(number)
        self.routes += [route, image]
        return route, image

    def route_symmetric(self, net, terminals, partners):
        """Join net's terminals as a route that is its own mirror image where it can be.

        partners gives, for each terminal, the number of its mirror-image terminal:
        its own for a terminal on the axis, or None for one on one side only. The
        mirrored part reaches the axis, so that it joins its image. Terminals with
        no mirrored access, and one-sided ones, are joined last without the
        constraint and listed in the route's unmirrored terminals.
        """
        paired, numbers, apart = [], [], []
        for number, terminal in enumerate(terminals):
            options = [access for access in terminal if self.usable(net, access)]
            if not options:
                raise RoutingError(f"{net}: terminal {number + 1} has no free access")
            partner = partners[number]
            images = {} if partner is None else {
                access.node: access for access in terminals[partner]
                if self.usable(net, access)}
            options = [(access, images[self.flip(access.node)]) for access in options
                       if self.flip(access.node) in images]
            if options and partners[partner] == number:
                paired.append(options)
                numbers.append(number)
            else:
                apart.append(number)
        linked = {}
        for index, number in enumerate(numbers):
            if partners[number] in numbers:
                linked[index] = numbers.index(partners[number])
            else:
                apart.append(number)
        keep = [index for index in range(len(paired)) if index in linked]
        paired = [paired[index] for index in keep]
        numbers = [numbers[index] for index in keep]
        linked = {keep.index(index): keep.index(other) for index, other in linked.items()
                  if index in keep}

        route = Route(net)
        if paired:
            self.join(net, route, paired, (net, None), linked=linked)
            if not any(i == 0 for _, i, _ in route.nodes):
                axis = {(index, 0, j): (None, None, None) for index in range(2)
                        for j in range(self.j0, self.j1 + 1) if self.free(net, index, (0, j))}
                path = self.search(net, {node: None for node in route.nodes}, axis,
                                   (net, None))
                if path is None:
                    raise RoutingError(f"{net}: no path to the axis")
                route.nodes.update(path)
                route.edges.update(zip(path, path[1:]))
            image = self.reflect(route, net)
            route.nodes |= image.nodes
            route.edges |= image.edges
            # one access a terminal, as two vias on one pin may sit closer than their spacing
            terminal_of = {id(access): number for number, terminal in enumerate(terminals)
                           for access in terminal}
            chosen = route.accesses
            route.accesses = [(access, None) for access, _ in chosen]
            reached = {terminal_of[id(access)] for access, _ in chosen}
            for _, image_access in chosen:
                if terminal_of[id(image_access)] not in reached:
                    route.accesses.append((image_access, None))
                    reached.add(terminal_of[id(image_access)])
            self.prune(route)
            self.own(net, route)
            apart += [number for number in numbers if number not in reached]
        for number in sorted(set(apart)):
            self.join(net, route, [[(access, None) for access in terminals[number]]],
                      None, start=not route.nodes)
            route.unmirrored.append(number)
        self.routes.append(route)
        return route

    def lengthen(self, net, steps, layers=("met4", "met3"), apart=()):
        """Add an open stub of steps grid steps to net's route, to trim its capacitance.

        The stub leaves the first node of the route, in sorted order, from which a
        straight run of free nodes goes that far, trying right, left, up and down,
        on the first of layers that has one, and keeps a free node from every node
        of the apart nets' routes.
        """
        (route,) = [route for route in self.routes if route.net == net]
        near = set()
        for other in self.routes:
            if other.net in apart:
                for _, i, j in other.nodes:
                    near.update((i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1))
        for layer in layers:
            index = self.LAYERS.index(layer)
            for node in sorted(route.nodes):
                if node[0] != index:
                    continue
                for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    run = [(index, node[1] + di * step, node[2] + dj * step)
                           for step in range(1, steps + 1)]
                    # keep one free node beyond the end, so that no other net ends against it
                    beyond = (node[1] + di * (steps + 1), node[2] + dj * (steps + 1))
                    if all(self.free(net, index, (i, j)) and (index, i, j) not in route.nodes
                           and (i, j) not in near
                           for _, i, j in run) and self.free(net, index, beyond):
                        path = [node, *run]
                        route.nodes.update(run)
                        route.edges.update(zip(path, path[1:]))
                        self.own(net, route)
                        return run
        raise RoutingError(f"{net}: no free straight run of {steps} steps on "
                           f"{' or '.join(layers)}")

    def prune(self, route):
        """Drop vias that end a route at a node with no access, which leave a lone pad."""
        ends = {access.node for access, _ in route.accesses}
        while True:
            degree = {}
            for first, second in route.edges:
                degree[first] = degree.get(first, 0) + 1
                degree[second] = degree.get(second, 0) + 1
            dangling = {(first, second) for first, second in route.edges
                        if first[0] != second[0]
                        and any(degree[node] == 1 and node not in ends
                                for node in (first, second))}
            if not dangling:
                return
            route.edges -= dangling
            used = {node for edge in route.edges for node in edge} | ends
            route.nodes &= used

    def join(self, net, route, terminals, mirror, start=True, linked=None):
        """Grow route from its nodes, or from the first terminal, to every terminal.

        linked maps a terminal to its mirror image's, which the route's image reaches.
        """
        linked = linked or {}
        pending = list(range(len(terminals)))
        if start:
            pending.pop(0)
            if linked.get(0) in pending:
                pending.remove(linked[0])
            if not pending:
                usable = [(access, pair) for access, pair in terminals[0]
                          if self.usable(net, access)]
                if not usable:
                    raise RoutingError(f"{net}: a terminal has no free access")
                route.accesses.append(usable[0])
                route.nodes.add(usable[0][0].node)
                self.own(net, route)
        while pending:
            if route.nodes:
                sources = {node: None for node in route.nodes}
            else:
                sources = {access.node: (access, pair) for access, pair in terminals[0]
                           if self.usable(net, access)}
            targets = {}
            for number in pending:
                for access, pair in terminals[number]:
                    if self.usable(net, access) and (
                            pair is None or self.usable(mirror[0], pair)):
                        targets.setdefault(access.node, (number, access, pair))
            path = self.search(net, sources, targets, mirror)
            if path is None:
                raise RoutingError(f"{net}: no path to a terminal of "
                                   f"{len(pending)} left")
            if not route.nodes:
                route.accesses.append(sources[path[0]])
            number, access, pair = targets[path[-1]]
            pending.remove(number)
            if linked.get(number) in pending:
                pending.remove(linked[number])
            route.accesses.append((access, pair))
            route.nodes.update(path)
            route.edges.update(zip(path, path[1:]))
            self.own(net, route)
            if mirror:
                self.own(mirror[0], self.reflect(route, mirror[0]))

    def narrow(self, net, terminals, mirror):
        """Usable accesses of each terminal, paired with the mirror net's where it has one.

        Returns the paired terminals and the numbers of those left without a pair.
        """
        narrowed, apart = [], []
        for number, terminal in enumerate(terminals):
            options = [access for access in terminal if self.usable(net, access)]
            if not options:
                raise RoutingError(f"{net}: terminal {number + 1} has no free access")
            if not mirror:
                narrowed.append([(access, None) for access in options])
                continue
            images = {access.node: access for access in mirror[1][number]
                      if self.usable(mirror[0], access)}
            if not images:
                raise RoutingError(f"{mirror[0]}: terminal {number + 1} has no free access")
            options = [(access, images[self.flip(access.node)]) for access in options
                       if self.flip(access.node) in images and access.node[1] != 0]
            if options:
                narrowed.append(options)
            else:
                apart.append(number)
        if not narrowed:
            raise RoutingError(f"{net}: no terminal has a mirrored access")
        return narrowed, apart

    def flip(self, node):
        return (node[0], -node[1], node[2])

    def reflect(self, route, net):
        image = Route(net)
        image.nodes = {self.flip(node) for node in route.nodes}
        image.edges = {(self.flip(a), self.flip(b)) for a, b in route.edges}
        return image

    def own(self, net, route):
        for index, i, j in route.nodes:
            self.owner[index][(i, j)] = net
        for item in route.accesses:
            access = item[0] if isinstance(item, tuple) else item
            if access is None:
                continue
            for index, node in access.claims:
                self.owner[index][node] = net

    def search(self, net, sources, targets, mirror=None):
        """A* from any source node to any target node, at the least cost."""
        if not targets or not sources:
            return None
        low_i = min(node[1] for node in targets)
        high_i = max(node[1] for node in targets)
        low_j = min(node[2] for node in targets)
        high_j = max(node[2] for node in targets)
        along = self.COSTS["along"]

        def estimate(node):
            dx = max(low_i - node[1], 0, node[1] - high_i)
            dy = max(low_j - node[2], 0, node[2] - high_j)
            return (dx + dy) * along

        frontier = []
        cost = {}
        came = {}
        for node in sources:
            cost[node] = 0
            came[node] = None
            heapq.heappush(frontier, (estimate(node), 0, node))
        while frontier:
            _, spent, node = heapq.heappop(frontier)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, price in self.neighbours(node):
                index, i, j = step
                if not self.free(net, index, (i, j)):
                    continue
                if mirror and ((i == 0 and mirror[0] != net)
                               or not self.free(mirror[0], index, (-i, j))):
                    continue
                crowd = self.reserved[index].get((i, j), ())
                if crowd and (len(crowd) > 1 or net not in crowd):
                    price += self.COSTS["crowd"]
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(frontier, (total + estimate(step), total, step))
        return None

    def neighbours(self, node):
        index, i, j = node
        along = self.COSTS["along"]
        across = self.COSTS["across"]
        vertical = index == 0
        yield (index, i, j + 1), along if vertical else across
        yield (index, i, j - 1), along if vertical else across
        yield (index, i + 1, j), across if vertical else along
        yield (index, i - 1, j), across if vertical else along
        yield (1 - index, i, j), self.COSTS["via"]

    # drawing

    def draw(self, canvas):
        for route in self.routes:
            self.draw_route(canvas, route)

    def draw_route(self, canvas, route):
        """Draw a net's shapes, with each metal closed over gaps under a spacing.

        Pads are wider than wires, and a pad beside a wire of its own net leaves a
        notch narrower than the spacing, which the decks flag like a gap between
        two nets.
        """
        metal = {}
        for access, _ in route.accesses:
            for layer, box in access.shapes:
                if layer.startswith("via"):
                    canvas.box(layer, box)
                else:
                    metal.setdefault(layer, kdb.Region()).insert(as_kdb(box))
        for first, second in sorted(route.edges):
            if first[0] != second[0]:
                x, y = self.position(*first[1:])
                size = self.cut["via3"]
                canvas.box("via3", Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
                for layer in self.LAYERS:
                    half = self.pad[layer] // 2
                    metal.setdefault(layer, kdb.Region()).insert(
                        kdb.Box(x - half, y - half, x + half, y + half))
                continue
            layer = self.LAYERS[first[0]]
            half = self.width[layer] // 2
            (x0, y0), (x1, y1) = self.position(*first[1:]), self.position(*second[1:])
            metal.setdefault(layer, kdb.Region()).insert(
                kdb.Box(min(x0, x1) - half, min(y0, y1) - half,
                        max(x0, x1) + half, max(y0, y1) + half))
        for layer, region in metal.items():
            half = self.space.get(layer, self.space["met3"]) // 2
            closed = region.merged().sized(half).sized(-half) + region
            canvas.cell.shapes(canvas.layer(layer)).insert(closed.merged())

def as_kdb(box):
    return kdb.Box(box.x0, box.y0, box.x1, box.y1)
