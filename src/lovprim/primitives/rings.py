from dataclasses import dataclass

from lovprim.geometry import Box, Canvas, to_nm
from lovprim.names import number_name
from lovprim import tech as technologies


@dataclass(frozen=True)
class RingGeometry:
    inner: Box
    outer: Box
    sides: tuple
    net: str
    marker: Box


RING_WIDTH = 0.34


def min_ring_width(tech):
    """The ring carries tap contacts, mcon to met1 and via1 from the rails."""
    rules = tech.RULES
    return max(rules["licon.1"], rules["ct.1"] + 2 * rules["m1.4"],
               rules["via.1a"] + 2 * rules["via.4a"])


def check_ring_width(tech, cell, width):
    to_nm(tech, width)
    least = min_ring_width(tech)
    if width < least - 1e-9:
        raise ValueError(f"{cell}: ring width {width} um is under "
                         f"{least:.3f} um, the least that holds a via1 on met1")


def min_ring_inner(tech, implant="psdm"):
    """The hole must keep the ring's tap, li1, met1 and implant apart across it."""
    rules = tech.RULES
    return max(rules["difftap.3"], rules["li.3"], rules["m1.2"],
               rules[f"{implant}.1"] + 2 * rules[f"{implant}.enclosure"])


def draw_tap_ring(canvas, inner, ring_width, net, implant="psdm"):
    """Draw a closed tap ring on tap, li1 and met1 around the inner box."""
    n = canvas.nm
    outer = inner.grown(ring_width)
    sides = (
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    )
    for side in sides:
        for layer in ("tap", "li1", "met1"):
            canvas.box(layer, side)

    # contacts along each side, the vertical sides clear of the corners
    cut = n("licon.1")
    corner_clearance = cut + cut // 2
    for index, side in enumerate(sides):
        if index < 2:
            area = Box(side.x0 + n("licon.7"), side.y0, side.x1 - n("licon.7"), side.y1)
        else:
            area = Box(side.x0, side.y0 + corner_clearance,
                       side.x1, side.y1 - corner_clearance)
        canvas.cuts("licon", area, cut, n("licon.2"))
        along = (n("m1.5"), 0) if index < 2 else (0, n("m1.5"))
        canvas.cuts("mcon", area, n("ct.1"), n("ct.2"), *along)

    margin = n(f"{implant}.enclosure")
    for side in sides:
        canvas.box(implant, side.grown(margin))
    return RingGeometry(inner, outer, sides, net, outer.grown(n("hvi.enclosure")))


def draw_nwell_ring(canvas, inner, ring_width, net):
    """Draw a closed n+ tap ring in an n-well that fills the ring and its hole.

    The thick-oxide marker covers exactly the n-well, since an n-well edge
    outside hvi would be taken for a low-voltage well.
    """
    ring = draw_tap_ring(canvas, inner, ring_width, net, implant="nsdm")
    well = canvas.box("nwell", ring.outer.grown(canvas.nm("diff/tap.19")))
    return RingGeometry(ring.inner, ring.outer, ring.sides, net, well)


@dataclass(frozen=True)
class TapRing:
    """A closed p+ tap ring on the substrate, the substrate tie of an nfet region."""

    inner_width: float
    inner_height: float
    ring_width: float = RING_WIDTH
    kit: str = "sky130"

    ports = ("vss",)
    uses = {"vss": "GROUND"}
    kind = "tap"
    implant = "psdm"

    @property
    def name(self):
        return (f"{self.kind}ring_w{number_name(self.inner_width)}"
                f"_h{number_name(self.inner_height)}_r{number_name(self.ring_width)}")

    def check(self):
        tech = technologies.load(self.kit)
        for value in (self.inner_width, self.inner_height):
            to_nm(tech, value)
        check_ring_width(tech, self.name, self.ring_width)
        least = min_ring_inner(tech, self.implant)
        if min(self.inner_width, self.inner_height) < least - 1e-9:
            raise ValueError(f"{self.name}: the inner box is narrower than {least:.3f} um")
        return tech

    def draw_ring(self, canvas, inner, width):
        return draw_tap_ring(canvas, inner, width, self.ports[0])

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        inner = Box(0, 0, to_nm(tech, self.inner_width), to_nm(tech, self.inner_height))
        ring = self.draw_ring(canvas, inner, to_nm(tech, self.ring_width))
        canvas.box("hvi", ring.marker)
        for index, side in enumerate(ring.sides):
            canvas.port(self.ports[0], "met1", side, label=index == 0)
        canvas.move_to_origin()
        return canvas

    def spice(self):
        return [f".subckt {self.name} {self.ports[0]}", f".ends {self.name}"]

    def intent(self):
        return {
            "cell": self.name,
            "primitive": type(self).__name__,
            "ports": list(self.ports),
            "groups": [],
            "dummies": [],
            "rings": [{"name": "ring", "kind": self.kind, "net": self.ports[0],
                       "layers": ["tap", "li1", "met1"], "guards": []}],
        }


@dataclass(frozen=True)
class NwellRing(TapRing):
    """A closed n+ tap ring in an n-well, the well tie of a pfet region."""

    ports = ("vdd",)
    uses = {"vdd": "POWER"}
    kind = "nwell"
    implant = "nsdm"

    def draw_ring(self, canvas, inner, width):
        return draw_nwell_ring(canvas, inner, width, self.ports[0])
