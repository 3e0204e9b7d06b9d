from dataclasses import dataclass, field

from lovprim.geometry import Box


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
