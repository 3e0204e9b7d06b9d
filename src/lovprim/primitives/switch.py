from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Box, Canvas, to_nm
from lovprim.names import number_name, variant_suffix
from lovprim.primitives.placement import subcircuit
from lovprim.primitives.rings import RING_WIDTH, check_ring_width, embed_ring
from lovprim.primitives.routing import RailRouter


@dataclass(frozen=True)
class Switch:
    """A MOS switch with a half-width dummy on each side for charge-injection cancellation.

    Each dummy has its source and drain on the terminal it faces and its gate on
    gd, driven by the inverted phase, so that it takes back the channel charge
    that the main device leaves on that terminal.
    """

    device: str
    w: float
    l: float
    dummies: int = 1
    ring: float = RING_WIDTH
    kit: str = "sky130"

    @property
    def ports(self):
        if self.dummies:
            return ("a", "b", "g", "gd", "body")
        return ("a", "b", "g", "body")

    @property
    def uses(self):
        return {"body": "GROUND" if self.device == "nfet" else "POWER"}

    @property
    def name(self):
        name = f"switch_{self.device}_w{number_name(self.w)}_l{number_name(self.l)}"
        return name + variant_suffix(self.dummies, self.ring, RING_WIDTH)

    def check(self):
        tech = technologies.load(self.kit)
        if self.device not in tech.DEVICES:
            raise ValueError(f"{self.name}: device must be one of {sorted(tech.DEVICES)}")
        if self.dummies not in (0, 1):
            raise ValueError(f"{self.name}: dummies must be 1, a half-width dummy on each "
                             "side, or 0 for none")
        check_ring_width(tech, self.name, self.ring)
        for row in self.rows():
            row.check(tech)
        return tech

    def rows(self):
        """The dummy on a, the main device and the dummy on b, from left to right."""
        main = MosRow(self.device, self.w, self.l, ("a", "b"), ("g",), ("switch",))
        if not self.dummies:
            return [main]
        half = self.w / 2
        return [MosRow(self.device, half, self.l, ("a", "a"), ("gd",), ("dummy",)),
                main,
                MosRow(self.device, half, self.l, ("b", "b"), ("gd",), ("dummy",))]

    def spice(self):
        tech = self.check()
        fingers = [(finger.device, finger.left, finger.gate, finger.right, row.w)
                   for row in self.rows() for finger in row.fingers()]
        return subcircuit(self.name, self.ports, tech.DEVICES[self.device], self.l, fingers)

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        router, diffusion = self.draw_inside(canvas)
        return embed_ring(canvas, router, diffusion, self.device, self.ring, self.ports)

    def draw_inside(self, canvas):
        """Draw the rows and their rails without a ring; return the router and diffusion."""
        tech = self.check()
        n = canvas.nm
        router = RailRouter(canvas)
        rows = self.rows()

        # rows side by side with their diffusion tops aligned, so that one implant
        # box can fill the gaps without reaching the gate contacts
        top = to_nm(tech, self.w)
        gap = n("diff/tap.15a")
        x = 0
        geometries = []
        for row in rows:
            geometry = row.draw(canvas, x, top - to_nm(tech, row.w))
            geometries.append(geometry)
            x = geometry.diffusion.x1 + gap
        diffusion = geometries[0].diffusion
        for geometry in geometries[1:]:
            diffusion = diffusion.union(geometry.diffusion)
        implant = "nsdm" if self.device == "nfet" else "psdm"
        canvas.box(implant, diffusion.grown(n(f"{implant}.enclosure")))
        if self.device == "nfet":
            canvas.box("hvntm", diffusion.grown(n("hvntm.3")))

        # strip rails below, gate rails above
        low = min(geometry.extent.y0 for geometry in geometries)
        high = max(geometry.extent.y1 for geometry in geometries)
        strip_rails, _ = router.stack(["a", "b"], low, -1)
        gate_rails, _ = router.stack(["g", "gd"] if self.dummies else ["g"], high, +1)
        for row, geometry in zip(rows, geometries):
            for column, net in zip(geometry.strip_metal, row.strips):
                router.drop(column, strip_rails[net])
            for pad, net in zip(geometry.gate_metal, row.gates):
                router.drop(pad, gate_rails[net])

        return router, diffusion

    def intent(self):
        dummies = []
        if self.dummies:
            for side in ("a", "b"):
                dummies.append({"side": side, "drain": side, "gate": "gd", "source": side,
                                "w": self.w / 2, "l": self.l})
        return {
            "cell": self.name,
            "primitive": "Switch",
            "ports": list(self.ports),
            "devices": {"switch": {"drain": "a", "gate": "g", "source": "b", "body": "body",
                                   "fingers": 1, "w": self.w, "l": self.l}},
            "groups": [],
            "dummies": dummies,
            "rings": [{"name": "ring", "kind": "nwell" if self.device == "pfet" else "tap",
                       "net": "body", "layers": ["tap", "li1", "met1"],
                       "guards": ["switch", "dummy"] if self.dummies else ["switch"]}],
        }
