from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Canvas
from lovprim.names import number_name, variant_suffix
from lovprim.primitives.placement import draw_rows, subcircuit, terminals
from lovprim.primitives.rings import RING_WIDTH, check_ring_width, embed_ring


def spread(counts):
    """Names repeated by their counts, each name's entries spread evenly along the list."""
    marks = []
    for order, (name, count) in enumerate(counts.items()):
        marks += [((index + 0.5) / count, order, name) for index in range(count)]
    return [name for _, _, name in sorted(marks)]


def palindrome(slots):
    """Slots mirrored about the centre, or None when two devices have an odd count."""
    odd = [name for name, count in slots.items() if count % 2]
    if len(odd) > 1:
        return None
    half = spread({name: count // 2 for name, count in slots.items() if count >= 2})
    return list(reversed(half)) + odd + half


@dataclass(frozen=True)
class Mirror:
    """A ratioed current mirror of thick-oxide fingers about a common centroid.

    ratio gives the reference first, then each output, in unit devices of
    unit_fingers fingers each. Fingers pair up on shared drains.
    """

    device: str
    w: float
    l: float
    ratio: str
    unit_fingers: int = 2
    dummies: int = 1
    ring: float = RING_WIDTH
    kit: str = "sky130"

    def terms(self):
        parts = self.ratio.split(":")
        if len(parts) < 2 or not all(part.isdigit() and int(part) > 0 for part in parts):
            raise ValueError(f"ratio {self.ratio!r} must be whole numbers joined by ':', "
                             "the reference first and at least one output")
        return [int(part) for part in parts]

    def outputs(self):
        count = len(self.terms()) - 1
        if count == 1:
            return ["out"]
        return [f"out{index}" for index in range(1, count + 1)]

    def drain(self, device):
        return "d" + device

    @property
    def ports(self):
        return ("dref", *[self.drain(name) for name in self.outputs()], "s", "body")

    @property
    def uses(self):
        return {"body": "GROUND" if self.device == "nfet" else "POWER"}

    @property
    def name(self):
        ratio = "to".join(str(term) for term in self.terms())
        name = (f"mirror_{self.device}_w{number_name(self.w)}_l{number_name(self.l)}"
                f"_{ratio}_u{self.unit_fingers}")
        return name + variant_suffix(self.dummies, self.ring, RING_WIDTH)

    def counts(self):
        names = ["ref", *self.outputs()]
        return {name: term * self.unit_fingers for name, term in zip(names, self.terms())}

    def arrangement(self):
        """The devices that give a single finger to each end, and the slots of two between.

        With every device's slot count even but one, the slots alone form a
        palindrome. Otherwise each other device of odd slot count gives one
        finger to each end of the row, its drain shared with a dummy. Outputs of
        equal ratio are treated alike, so that they see the same dummy junction.
        """
        counts = self.counts()
        odd = [name for name, count in counts.items() if count % 2]
        if odd:
            raise ValueError(f"{self.name}: {', '.join(odd)} has an odd number of fingers; "
                             "fingers pair up on shared drains")
        slots = {name: count // 2 for name, count in counts.items()}
        uneven = [name for name, count in slots.items() if count % 2]
        if len(uneven) < 2:
            return [], palindrome(slots)
        outputs = [name for name in uneven if name != "ref"]
        choices = []
        for order, centre in enumerate(uneven):
            twins = [name for name in outputs if name != centre and counts[name] == counts[centre]]
            if centre != "ref" and twins:
                continue
            ends = [name for name in uneven if name != centre]
            choices.append(((len([name for name in ends if name != "ref"]), order), ends))
        ends = min(choices)[1] if choices else uneven
        rest = {name: count - (name in ends) for name, count in slots.items()}
        return ends, palindrome({name: count for name, count in rest.items() if count})

    def balanced(self):
        """Outputs of equal ratio, each list of two or more."""
        groups = {}
        for name, count in self.counts().items():
            if name != "ref":
                groups.setdefault(count, []).append(name)
        return [names for names in groups.values() if len(names) > 1]

    def check(self):
        tech = technologies.load(self.kit)
        if self.device not in tech.DEVICES:
            raise ValueError(f"{self.name}: device must be one of {sorted(tech.DEVICES)}")
        if self.unit_fingers < 1:
            raise ValueError(f"{self.name}: a unit device needs at least one finger")
        if self.dummies < 1:
            raise ValueError(f"{self.name}: every row end needs a dummy finger")
        check_ring_width(tech, self.name, self.ring)
        self.rows()[0].check(tech)
        return tech

    def rows(self):
        ends, slots = self.arrangement()
        strips = ["body"] * self.dummies
        devices = ["dummy"] * self.dummies

        # single end fingers, a dummy between each two
        for index, name in enumerate(ends):
            if index:
                devices.append("dummy")
            strips += [self.drain(name), "s"]
            devices.append(name)
        if not ends:
            strips.append("s")

        for name in slots:
            strips += [self.drain(name), "s"]
            devices += [name, name]

        for index, name in reversed(list(enumerate(ends))):
            strips.append(self.drain(name))
            devices.append(name)
            if index:
                strips.append("s")
                devices.append("dummy")
        strips += ["body"] * self.dummies
        devices += ["dummy"] * self.dummies
        gates = ["body" if name == "dummy" else "dref" for name in devices]
        return [MosRow(self.device, self.w, self.l, tuple(strips), tuple(gates),
                       tuple(devices))]

    def fingers(self):
        """Each finger with its drain and source, dummies drained to their neighbour."""
        for row_index, row in enumerate(self.rows()):
            for index, finger in enumerate(row.fingers()):
                off = ("body",) if finger.device == "dummy" else ("s",)
                drain, source = terminals(finger, off)
                yield row_index, index, finger, drain, source

    def spice(self):
        tech = self.check()
        fingers = [(f"{finger.device}_", drain, finger.gate, source, self.w)
                   for _, _, finger, drain, source in self.fingers()]
        return subcircuit(self.name, self.ports, tech.DEVICES[self.device], self.l, fingers)

    def draw_inside(self, canvas):
        """Draw the row and its rails without a ring; return the router and diffusion."""
        self.check()
        drains = [self.drain(name) for name in self.outputs()]
        strips = ["s", "dref", *drains, "body"]

        # Put the reference rail between a pair of outputs of equal ratio, so that
        # both meet it. Beside it on one side only, one output took 9 times the other's
        # coupling to the reference, which moves whenever the outputs swing.
        pairs = [names for names in self.balanced() if len(names) == 2]
        if len(pairs) == 1:
            first, second = (self.drain(name) for name in pairs[0])
            rest = [drain for drain in drains if drain not in (first, second)]
            strips = ["s", *rest, first, "dref", second, "body"]
        return draw_rows(canvas, self.rows(), tuple(strips), ("body", "dref"), ("dref",), ())

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        router, diffusion = self.draw_inside(canvas)
        return embed_ring(canvas, router, diffusion, self.device, self.ring, self.ports)

    def intent(self):
        rows = [{"index": index, "fingers": list(row.devices)}
                for index, row in enumerate(self.rows())]
        dummies = []
        for row_index, index, finger, drain, source in self.fingers():
            if finger.device == "dummy":
                end = "left" if index < len(self.rows()[row_index].gates) // 2 else "right"
                dummies.append({"row": row_index, "end": end, "drain": drain,
                                "gate": finger.gate, "source": source})
        devices = {name: {"drain": self.drain(name), "gate": "dref", "source": "s",
                          "body": "body", "fingers": count, "w": self.w, "l": self.l}
                   for name, count in self.counts().items()}
        return {
            "cell": self.name,
            "primitive": "Mirror",
            "ports": list(self.ports),
            "off_rail": "body",
            "devices": devices,
            "groups": [{"name": "mirror", "devices": list(devices)}],
            "balanced": self.balanced(),
            "rows": rows,
            "dummies": dummies,
            "rings": [{"name": "ring", "kind": "nwell" if self.device == "pfet" else "tap",
                       "net": "body", "layers": ["tap", "li1", "met1"],
                       "guards": [*devices, "dummy"]}],
        }
