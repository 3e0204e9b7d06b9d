from dataclasses import dataclass

from lovprim.geometry import Box, Canvas, snap_down, to_nm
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


def inner_clearance(canvas, device):
    """Space from the fingers' diffusion to the inside of the embedded ring."""
    if device == "pfet":
        return canvas.nm("difftap.3")
    return canvas.nm("diff/tap.15b")


def needed_inner(canvas, router, diffusion, device):
    """The least inner box of a ring around the drawn fingers and their rails."""
    content = canvas.bbox().union(router.extent())
    return diffusion.grown(inner_clearance(canvas, device)).union(
        content.grown(canvas.nm("li.3")))


def embed_ring(canvas, router, diffusion, device, ring_width, ports, size=None, net="body"):
    """Ring the drawn cell, drop its body rails onto the ring and draw every rail.

    size, in database units, widens the ring's hole about the drawn content. The
    body rails and the ring carry the port net.
    """
    tech = canvas.tech
    inner = needed_inner(canvas, router, diffusion, device)
    if size is not None:
        width, height = size
        left = snap_down(tech, (width - inner.width) // 2)
        bottom = snap_down(tech, (height - inner.height) // 2)
        inner = Box(inner.x0 - left, inner.y0 - bottom,
                    inner.x0 - left + width, inner.y0 - bottom + height)

    # guard ring, with the body rails dropped onto its sides
    if device == "pfet":
        ring = draw_nwell_ring(canvas, inner, to_nm(tech, ring_width), net)
    else:
        ring = draw_tap_ring(canvas, inner, to_nm(tech, ring_width), net)
    for index, side in enumerate(ring.sides):
        canvas.port(net, "met1", side, label=index == 0)
    for rail in router.rails:
        if rail.net == "body":
            for side in ring.sides[2:]:
                router.via_at(side.cx, rail)
    router.draw(ports, {"body": net})
    canvas.box("hvi", ring.marker)
    canvas.move_to_origin()
    return canvas


@dataclass(frozen=True)
class TapRing:
    """A closed p+ tap ring on the substrate, the substrate tie of an nfet region.

    encloses, an nfet primitive, is drawn inside the ring with its body on the
    ring's net. Without it the ring is bare, for blocks that draw their own
    contents.
    """

    inner_width: float
    inner_height: float
    ring_width: float = RING_WIDTH
    encloses: object = None
    kit: str = "sky130"

    net = "vss"
    use = "GROUND"
    title = "a tap ring"
    kind = "tap"
    implant = "psdm"
    device = "nfet"

    @property
    def ports(self):
        if self.encloses is None:
            return (self.net,)
        return tuple(self.net if port == "body" else port for port in self.encloses.ports)

    @property
    def uses(self):
        return {self.net: self.use}

    @property
    def name(self):
        name = (f"{self.kind}ring_w{number_name(self.inner_width)}"
                f"_h{number_name(self.inner_height)}_r{number_name(self.ring_width)}")
        if self.encloses is not None:
            name += f"_{self.encloses.name}"
        return name

    def check(self):
        tech = technologies.load(self.kit)
        for value in (self.inner_width, self.inner_height):
            to_nm(tech, value)
        check_ring_width(tech, self.name, self.ring_width)
        least = min_ring_inner(tech, self.implant)
        if min(self.inner_width, self.inner_height) < least - 1e-9:
            raise ValueError(f"{self.name}: the inner box is narrower than {least:.3f} um")
        if self.encloses is not None:
            self.check_enclosed(tech)
        return tech

    def check_enclosed(self, tech):
        inside = self.encloses
        if getattr(inside, "device", None) != self.device or not hasattr(inside, "draw_inside"):
            what = f"{type(inside).__name__} {getattr(inside, 'device', '')}".rstrip()
            raise ValueError(f"{self.name}: {self.title} encloses only {self.device} pairs, "
                             f"mirrors and switches, not {what}")
        if inside.kit != self.kit:
            raise ValueError(f"{self.name}: the enclosed cell is drawn for {inside.kit}, "
                             f"the ring for {self.kit}")
        if abs(inside.ring - RING_WIDTH) > 1e-9:
            raise ValueError(f"{self.name}: the enclosed cell's own ring width is not used; "
                             "give the width to the enclosing ring")
        inside.check()
        canvas = Canvas(tech, "inside")
        router, diffusion = inside.draw_inside(canvas)
        needed = needed_inner(canvas, router, diffusion, self.device)
        width = to_nm(tech, self.inner_width)
        height = to_nm(tech, self.inner_height)
        if needed.width > width or needed.height > height:
            raise ValueError(f"{self.name}: {inside.name} needs an inner box of "
                             f"{needed.width * tech.DBU_UM:.3f} by "
                             f"{needed.height * tech.DBU_UM:.3f} um")

    def draw_ring(self, canvas, inner, width):
        return draw_tap_ring(canvas, inner, width, self.net)

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        if self.encloses is not None:
            router, diffusion = self.encloses.draw_inside(canvas)
            size = (to_nm(tech, self.inner_width), to_nm(tech, self.inner_height))
            return embed_ring(canvas, router, diffusion, self.device, self.ring_width,
                              self.ports, size, self.net)
        inner = Box(0, 0, to_nm(tech, self.inner_width), to_nm(tech, self.inner_height))
        ring = self.draw_ring(canvas, inner, to_nm(tech, self.ring_width))
        canvas.box("hvi", ring.marker)
        for index, side in enumerate(ring.sides):
            canvas.port(self.net, "met1", side, label=index == 0)
        canvas.move_to_origin()
        return canvas

    def spice(self):
        self.check()
        if self.encloses is None:
            return [f".subckt {self.name} {self.net}", f".ends {self.name}"]
        names = {self.encloses.name: self.name, "body": self.net}
        return [" ".join(names.get(word, word) for word in line.split(" "))
                for line in self.encloses.spice()]

    def intent(self):
        if self.encloses is None:
            return {
                "cell": self.name,
                "primitive": type(self).__name__,
                "ports": list(self.ports),
                "groups": [],
                "dummies": [],
                "rings": [{"name": "ring", "kind": self.kind, "net": self.net,
                           "layers": ["tap", "li1", "met1"], "guards": []}],
            }

        def renamed(value):
            if isinstance(value, dict):
                return {key: renamed(item) for key, item in value.items()}
            if isinstance(value, list):
                return [renamed(item) for item in value]
            return self.net if value == "body" else value

        intent = renamed(self.encloses.intent())
        intent["cell"] = self.name
        intent["encloses"] = self.encloses.name
        return intent


@dataclass(frozen=True)
class NwellRing(TapRing):
    """A closed n+ tap ring in an n-well, the well tie of a pfet region.

    The well under the ring spans its hole, so a pfet primitive that it
    encloses sits in the same well.
    """

    net = "vdd"
    use = "POWER"
    title = "an n-well ring"
    kind = "nwell"
    implant = "nsdm"
    device = "pfet"

    def draw_ring(self, canvas, inner, width):
        return draw_nwell_ring(canvas, inner, width, self.net)
