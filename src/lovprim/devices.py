from dataclasses import dataclass

from lovprim.geometry import Box, rule_nm, snap_up, to_nm

@dataclass(frozen=True)
class Finger:
    device: str
    left: str
    gate: str
    right: str


@dataclass(frozen=True)
class RowGeometry:
    diffusion: Box
    strips: tuple
    strip_metal: tuple
    gate_metal: tuple
    extent: Box
    flipped: bool


@dataclass(frozen=True)
class MosRow:
    """One row of gate fingers over one diffusion strip.

    strips holds the net of every diffusion strip from left to right, gates the
    net of every gate between them and devices the device each finger belongs to.
    """

    device: str
    w: float
    l: float
    strips: tuple
    gates: tuple
    devices: tuple

    def __post_init__(self):
        if self.device not in ("nfet", "pfet"):
            raise ValueError(f"device must be nfet or pfet, not {self.device!r}")
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a row needs one strip more than it has gates")
        if len(self.devices) != len(self.gates):
            raise ValueError("a row needs one device name for every gate")

    def fingers(self):
        """Each finger with the nets of its left strip, gate and right strip."""
        return [Finger(name, self.strips[index], gate, self.strips[index + 1])
                for index, (gate, name) in enumerate(zip(self.gates, self.devices))]

    def check(self, tech):
        if self.l < tech.RULES["poly.13"] - 1e-9:
            raise ValueError(f"l = {self.l} um is under the thick-oxide gate length "
                             f"{tech.RULES['poly.13']} um (poly.13)")
        if self.w < tech.RULES["diff/tap.2"] - 1e-9:
            raise ValueError(f"w = {self.w} um is under the transistor width "
                             f"{tech.RULES['diff/tap.2']} um (diff/tap.2)")
        to_nm(tech, self.w)
        to_nm(tech, self.l)

    def length(self, tech):
        """Length of the row's diffusion in database units."""
        cut = rule_nm(tech, "licon.1")
        strip = snap_up(tech, max(cut + 2 * rule_nm(tech, "licon.11"), rule_nm(tech, "poly.7")))
        return len(self.gates) * (strip + to_nm(tech, self.l)) + strip

    def draw(self, canvas, x0, y0, flip=False):
        """Draw the row with its diffusion's lower-left corner at (x0, y0).

        Gate contacts sit above the diffusion, or below it when flip is set.
        """
        tech = canvas.tech
        self.check(tech)
        n = canvas.nm
        width = to_nm(tech, self.w)
        length = to_nm(tech, self.l)
        cut = n("licon.1")
        strip = snap_up(tech, max(cut + 2 * n("licon.11"), n("poly.7")))
        pitch = strip + length

        def place(box):
            if flip:
                return Box(x0 + box.x0, y0 + width - box.y1,
                           x0 + box.x1, y0 + width - box.y0)
            return Box(x0 + box.x0, y0 + box.y0, x0 + box.x1, y0 + box.y1)

        def draw(layer, box):
            return canvas.box(layer, place(box))

        count = len(self.gates)
        diffusion = draw("diff", Box(0, 0, count * pitch + strip, width))

        # strip contacts up to met1
        strip_boxes = []
        strip_metal = []
        via_width = n("via.1a") + 2 * n("via.4a")
        for index in range(count + 1):
            left = index * pitch
            centre = left + strip // 2
            column = Box(centre - cut // 2, n("licon.5c"),
                         centre + cut // 2, width - n("licon.5c"))
            span = canvas.cuts("licon", column, cut, n("licon.2"), place=place)
            draw("li1", Box(span.x0, span.y0 - n("li.5"), span.x1, span.y1 + n("li.5")))
            mspan = canvas.cuts("mcon", span, n("ct.1"), n("ct.2"), place=place)
            metal = Box(centre - via_width // 2, mspan.y0 - n("m1.5"),
                        centre + via_width // 2, mspan.y1 + n("m1.5"))
            strip_metal.append(draw("met1", metal))
            strip_boxes.append(place(Box(left, 0, left + strip, width)))

        # gate contacts beyond the diffusion
        gate_metal = []
        li_top = width - n("licon.5c") + n("li.5")
        li_pad_margin = self._li_pad_margin(canvas, length)
        clearance = n("licon.14")
        if self.device == "pfet":
            clearance = max(clearance, n("licon.9") + n("psdm.5a"))
        contact_y0 = snap_up(tech, max(width + clearance,
                                       li_top + n("li.3") + li_pad_margin))
        contact_y1 = contact_y0 + cut
        poly_top = contact_y1 + n("licon.8a")
        first = last = None
        for index in range(count):
            gx0 = index * pitch + strip
            gx1 = gx0 + length
            draw("poly", Box(gx0, -n("poly.8"), gx1, poly_top))
            row = Box(gx0 + n("licon.8"), contact_y0, gx1 - n("licon.8"), contact_y1)
            span = canvas.cuts("licon", row, cut, n("licon.2"), place=place)
            first = span if first is None else first
            last = span
            draw("li1", Box(span.x0 - n("li.5"), span.y0 - li_pad_margin,
                            span.x1 + n("li.5"), span.y1 + li_pad_margin))
            mspan = canvas.cuts("mcon", span, n("ct.1"), n("ct.2"), place=place)
            centre = (gx0 + gx1) // 2
            pad = Box(min(mspan.x0 - n("m1.4"), centre - via_width // 2),
                      mspan.y0 - n("m1.5"),
                      max(mspan.x1 + n("m1.4"), centre + via_width // 2),
                      mspan.y1 + n("m1.5"))
            gate_metal.append(draw("met1", pad))
        npc = Box(first.x0, contact_y0, last.x1, contact_y1).grown(n("npc.enclosure"))
        draw("npc", npc)

        # implants and thick-oxide n+ marker
        implant = "nsdm" if self.device == "nfet" else "psdm"
        draw(implant, Box(0, 0, count * pitch + strip, width).grown(
            n(f"{implant}.enclosure")))
        if self.device == "nfet":
            draw("hvntm", Box(0, 0, count * pitch + strip, width).grown(n("hvntm.3")))

        extent = place(Box(0, -n("poly.8"), count * pitch + strip, poly_top))
        return RowGeometry(diffusion, tuple(strip_boxes), tuple(strip_metal),
                           tuple(gate_metal), extent, flip)

    def _li_pad_margin(self, canvas, length):
        """Grow the gate's li1 pad in y until it meets the li1 area rule."""
        tech = canvas.tech
        n = canvas.nm
        cut = n("licon.1")
        pitch = cut + n("licon.2")
        columns = (length - 2 * n("licon.8") + n("licon.2")) // pitch
        pad_width = columns * pitch - n("licon.2") + 2 * n("li.5")
        area = round(tech.RULES["li.6"] / tech.DBU_UM ** 2)
        height = -(-area // pad_width)
        return snap_up(tech, max(0, (height - cut + 1) // 2))


@dataclass(frozen=True)
class MimGeometry:
    plate: Box
    top: Box
    strap: Box


@dataclass(frozen=True)
class MimUnit:
    """One cap_mim_m3_1 plate: met3 bottom plate, capm top plate, via3 to a met4 strap.

    w is the capm's extent in x and l its extent in y, in micrometres.
    """

    w: float
    l: float

    def check(self, tech):
        least = tech.RULES["capm.1"]
        for name, value in (("w", self.w), ("l", self.l)):
            if value < least - 1e-9:
                raise ValueError(f"{name} = {value} um is under the capm width {least} um (capm.1)")
        # Refuse what the kit's sky130A.lydrc flags as capm.6: it sizes capm 20 um
        # down and up again, which leaves a plate wider than 40 um both ways.
        widest = 2 * tech.RULES["capm.6"]
        if min(self.w, self.l) > widest + 1e-9:
            raise ValueError(f"a {self.w} by {self.l} um plate is wider than {widest:g} um "
                             "in both directions (capm.6)")
        to_nm(tech, self.w)
        to_nm(tech, self.l)

    def spice(self, tech, name, top, bottom):
        """The instance line, top plate first."""
        return f"X{name} {top} {bottom} {tech.MIM} w={self.w:g} l={self.l:g}"

    def draw(self, canvas, x0, y0):
        """Draw the unit with the capm's lower-left corner at (x0, y0)."""
        tech = canvas.tech
        self.check(tech)
        n = canvas.nm
        top = canvas.box("capm", Box(x0, y0, x0 + to_nm(tech, self.w),
                                     y0 + to_nm(tech, self.l)))
        plate = canvas.box("met3", top.grown(n("capm.3")))
        span = canvas.cuts("via3", top, n("via3.1"), n("via3.2"), n("capm.4"), n("capm.4"))
        strap = canvas.box("met4", span.grown(n("m4.3")))
        return MimGeometry(plate, top, strap)
