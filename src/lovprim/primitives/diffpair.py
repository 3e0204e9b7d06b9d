from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Canvas
from lovprim.names import number_name, variant_suffix
from lovprim.primitives.placement import draw_rows, subcircuit, terminals
from lovprim.primitives.rings import RING_WIDTH, check_ring_width, embed_ring

PATTERNS = {"ABBA": ("ABBA", "BAAB")}
DRAIN = {"A": "da", "B": "db"}
GATE = {"A": "ga", "B": "gb"}
STRIP_RAILS = ("s", "da", "db", "body")
GATE_RAILS = ("body", "ga", "gb")
STRAPS_LEFT = ("da", "ga", "s")
STRAPS_RIGHT = ("db", "gb")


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

    ports = ("da", "db", "ga", "gb", "s", "body")

    @property
    def uses(self):
        return {"body": "GROUND" if self.device == "nfet" else "POWER"}

    @property
    def name(self):
        name = (f"diffpair_{self.device}_w{number_name(self.w)}_l{number_name(self.l)}"
                f"_f{self.fingers}")
        if self.pattern != "ABBA":
            name += f"_{self.pattern.lower()}"
        return name + variant_suffix(self.dummies, self.ring, RING_WIDTH)

    def check(self):
        tech = technologies.load(self.kit)
        if self.device not in tech.DEVICES:
            raise ValueError(f"{self.name}: device must be one of {sorted(tech.DEVICES)}")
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
        fingers = []
        for row in self.rows():
            for finger in row.fingers():
                drain, source = terminals(finger)
                prefix = "D" if finger.device == "dummy" else finger.device
                fingers.append((prefix, drain, finger.gate, source, self.w))
        return subcircuit(self.name, self.ports, tech.DEVICES[self.device], self.l, fingers)

    def draw_inside(self, canvas):
        """Draw the rows and their rails without a ring; return the router and diffusion."""
        self.check()
        return draw_rows(canvas, self.rows(), STRIP_RAILS, GATE_RAILS, STRAPS_LEFT,
                         STRAPS_RIGHT)

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        router, diffusion = self.draw_inside(canvas)
        return embed_ring(canvas, router, diffusion, self.device, self.ring, self.ports)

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
            "ports": list(self.ports),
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
            "rings": [{"name": "ring", "kind": "nwell" if self.device == "pfet" else "tap",
                       "net": "body",
                       "layers": ["tap", "li1", "met1"], "guards": ["A", "B", "dummy"]}],
        }
