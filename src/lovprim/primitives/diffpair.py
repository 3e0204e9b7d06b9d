from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Canvas, to_nm
from lovprim.names import number_name
from lovprim.primitives.rings import RING_WIDTH, check_ring_width, draw_tap_ring
from lovprim.primitives.routing import RailRouter

PATTERNS = {"ABBA": ("ABBA", "BAAB")}
DRAIN = {"A": "da", "B": "db"}
GATE = {"A": "ga", "B": "gb"}
STRIP_RAILS = ("s", "da", "db", "body")
GATE_RAILS = ("body", "ga", "gb")
STRAPS_LEFT = ("da", "ga", "s")
STRAPS_RIGHT = ("db", "gb")


def terminals(finger):
    """Drain and source of a finger: the source is the shared or off-rail strip."""
    if finger.left in ("s", "body") and finger.right not in ("s", "body"):
        return finger.right, finger.left
    return finger.left, finger.right


@dataclass(frozen=True)
class DiffPair:
    """A common-centroid matched pair of thick-oxide transistors with a shared source."""

    device: str
    w: float
    l: float
    fingers: int = 2
    pattern: str = "ABBA"
    dummies: int = 1
    ring: float = RING_WIDTH
    kit: str = "sky130"

    PORTS = ("da", "db", "ga", "gb", "s", "body")
    USES = {"body": "GROUND"}

    @property
    def name(self):
        name = (f"diffpair_{self.device}_w{number_name(self.w)}_l{number_name(self.l)}"
                f"_f{self.fingers}")
        if self.pattern != "ABBA":
            name += f"_{self.pattern.lower()}"
        if self.dummies != 1:
            name += f"_d{self.dummies}"
        if abs(self.ring - RING_WIDTH) > 1e-9:
            name += f"_r{number_name(self.ring)}"
        return name

    def check(self):
        tech = technologies.load(self.kit)
        if self.device != "nfet":
            raise ValueError(f"{self.name}: only the nfet pair is drawn; a pfet pair "
                             "needs the n-well ring, which lovprim does not draw yet")
        if self.pattern not in PATTERNS:
            raise ValueError(f"{self.name}: pattern must be one of {sorted(PATTERNS)}")
        per_row = self.pattern.count("A")
        # rows come in pairs, pattern over mirror, so that each drain meets as many dummies
        if self.fingers < per_row or (self.fingers != per_row
                                      and self.fingers % (2 * per_row)):
            raise ValueError(f"{self.name}: {self.fingers} fingers per side do not fill "
                             f"one row or pairs of rows of {self.pattern}")
        if self.dummies < 1:
            raise ValueError(f"{self.name}: every row end needs a dummy finger")
        check_ring_width(tech, self.name, self.ring)
        self.rows()[0].check(tech)
        return tech

    def rows(self):
        """One MosRow for each row, alternating the pattern and its mirror."""
        count = self.fingers // self.pattern.count("A")
        rows = []
        for index in range(count):
            order = PATTERNS[self.pattern][index % 2]
            strips = ["body"] * self.dummies
            gates = ["body"] * self.dummies
            devices = ["dummy"] * self.dummies
            for position, side in enumerate(order):
                if position % 2 == 0:
                    strips += [DRAIN[side], "s"]
                gates.append(GATE[side])
                devices.append(side)
            strips.append(DRAIN[order[-1]])
            strips += ["body"] * self.dummies
            gates += ["body"] * self.dummies
            devices += ["dummy"] * self.dummies
            rows.append(MosRow(self.device, self.w, self.l, tuple(strips), tuple(gates),
                               tuple(devices)))
        return rows

    def spice(self):
        tech = self.check()
        model = tech.DEVICES[self.device]
        lines = [f".subckt {self.name} {' '.join(self.PORTS)}"]
        counts = {}
        for row in self.rows():
            for finger in row.fingers():
                drain, source = terminals(finger)
                prefix = "D" if finger.device == "dummy" else finger.device
                counts[prefix] = counts.get(prefix, 0) + 1
                lines.append(f"X{prefix}{counts[prefix]} {drain} {finger.gate} {source} "
                             f"body {model} w={self.w:g} l={self.l:g}")
        lines.append(f".ends {self.name}")
        return lines

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        n = canvas.nm
        router = RailRouter(canvas)
        rows = self.rows()

        # rows with gate rails on the side of their contacts and strip rails opposite
        geometries = []
        rails = []
        top = 0
        for index, row in enumerate(rows):
            flip = index % 2 == 1
            strip_nets = [net for net in STRIP_RAILS if net in row.strips]
            gate_nets = [net for net in GATE_RAILS if net in row.gates]
            if index == 0:
                geometry = row.draw(canvas, 0, 0)
                strip_rails, _ = router.stack(strip_nets, geometry.extent.y0, -1)
                gate_rails, top = router.stack(gate_nets, geometry.extent.y1, +1)
                gate_reach = geometry.extent.y1 - geometry.diffusion.y1
                end_reach = geometry.diffusion.y0 - geometry.extent.y0
            elif flip:
                gate_rails, edge = router.stack(list(reversed(gate_nets)), top, +1)
                geometry = row.draw(canvas, 0, edge + router.rail_gap + gate_reach, flip=True)
                strip_rails, top = router.stack(strip_nets, geometry.extent.y1, +1)
            else:
                strip_rails, edge = router.stack(list(reversed(strip_nets)), top, +1)
                geometry = row.draw(canvas, 0, edge + router.rail_gap + end_reach)
                gate_rails, top = router.stack(gate_nets, geometry.extent.y1, +1)
            for column, net in zip(geometry.strip_metal, row.strips):
                router.drop(column, strip_rails[net])
            for pad, net in zip(geometry.gate_metal, row.gates):
                router.drop(pad, gate_rails[net])
            geometries.append(geometry)
            rails.append({**strip_rails, **gate_rails})

        # straps joining the rows' rails of each net
        diffusion = geometries[0].diffusion
        for geometry in geometries[1:]:
            diffusion = diffusion.union(geometry.diffusion)
        if len(rows) > 1:
            pitch = router.column_width + router.rail_gap
            start = router.column_width // 2 + 2 * router.rail_gap
            for side, nets in ((-1, STRAPS_LEFT), (+1, STRAPS_RIGHT)):
                for index, net in enumerate(nets):
                    if side < 0:
                        x = diffusion.x0 - start - index * pitch
                    else:
                        x = diffusion.x1 + start + index * pitch
                    router.strap(x, [row_rails[net] for row_rails in rails])

        # guard ring, with the body rails dropped onto its sides
        content = canvas.bbox().union(router.extent())
        inner = diffusion.grown(n("diff/tap.15b")).union(content.grown(n("li.3")))
        ring = draw_tap_ring(canvas, inner, to_nm(tech, self.ring), "body")
        for index, side in enumerate(ring.sides):
            canvas.port("body", "met1", side, label=index == 0)
        for rail in router.rails:
            if rail.net == "body":
                for side in ring.sides[2:]:
                    router.via_at(side.cx, rail)
        router.draw(self.PORTS)
        canvas.box("hvi", ring.outer.grown(n("hvi.enclosure")))
        canvas.move_to_origin()
        return canvas

    def intent(self):
        rows = []
        dummies = []
        for index, row in enumerate(self.rows()):
            rows.append({"index": index, "fingers": list(row.devices)})
            for finger_index, finger in enumerate(row.fingers()):
                if finger.device == "dummy":
                    drain, source = terminals(finger)
                    end = "left" if finger_index < len(row.gates) // 2 else "right"
                    dummies.append({"row": index, "end": end, "drain": drain,
                                    "gate": finger.gate, "source": source})
        return {
            "cell": self.name,
            "primitive": "DiffPair",
            "ports": list(self.PORTS),
            "off_rail": "body",
            "devices": {
                "A": {"drain": "da", "gate": "ga", "source": "s", "body": "body",
                      "fingers": self.fingers, "w": self.w, "l": self.l},
                "B": {"drain": "db", "gate": "gb", "source": "s", "body": "body",
                      "fingers": self.fingers, "w": self.w, "l": self.l},
            },
            "groups": [{"name": "pair", "devices": ["A", "B"]}],
            "rows": rows,
            "dummies": dummies,
            "rings": [{"name": "ring", "kind": "tap", "net": "body",
                       "layers": ["tap", "li1", "met1"], "guards": ["A", "B", "dummy"]}],
        }
