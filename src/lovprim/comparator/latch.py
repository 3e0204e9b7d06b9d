from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Canvas, to_nm
from lovprim.names import check_numbers, number_name, variant_suffix
from lovprim.primitives import DiffPair
from lovprim.primitives.rings import RING_WIDTH, check_ring_width
from lovprim.primitives.wells import (SUPPLY, Region, draw_wells, intent, list_fingers,
                                      subcircuit)

PORTS = ("ia", "ib", "clk", "oa", "ob", "vdd", "vss")
INNER = ("xa", "xb", "common")
PAIR_NETS = {"da": "xa", "db": "xb", "s": "common", "ga": "ia", "gb": "ib", "body": "vss"}
PAIR_DEVICES = {"A": "input_a", "B": "input_b", "dummy": "dummy"}
GROUPS = ("input_", "cross_n", "cross_p", "reset_o", "reset_x")
TWINS = (("ia", "ib"), ("xa", "xb"), ("oa", "ob"))


def facing(device, w, l, pairs):
    """Two rows of matched pairs, each finger's drain towards its twin's, sides swapped in the second.

    Each pair gives side a and side b as (name, source, drain, gate). A dummy
    parts the drains of a pair and one ends each row, so that in each row both
    drains of a pair meet a dummy and both sources meet one at the row's ends or
    between pairs.
    """
    supply = SUPPLY[device]
    rows = []
    for swap in (False, True):
        strips, gates, names = [supply], [], []
        for side_a, side_b in pairs:
            first, second = (side_b, side_a) if swap else (side_a, side_b)
            if len(strips) == 1 or strips[-1] != first[1]:
                gates.append(supply)
                names.append("dummy")
                strips.append(first[1])
            strips += [first[2], second[2], second[1]]
            gates += [first[3], supply, second[3]]
            names += [first[0], "dummy", second[0]]
        gates.append(supply)
        names.append("dummy")
        strips.append(supply)
        rows.append(MosRow(device, w, l, tuple(strips), tuple(gates), tuple(names)))
    return rows


@dataclass(frozen=True)
class StrongArmLatch:
    """The StrongARM latch: input pair, clocked tail, regenerative pairs and resets.

    input_w is the width of one input finger. Every other width is a device's
    total, drawn as two fingers of half of it. The two fingers of each device
    of the regenerative pairs and the resets sit at mirrored places of two
    rows, so that each pair shares one centroid.
    """

    input_w: float = 8.0
    input_l: float = 1.0
    input_fingers: int = 4
    tail_w: float = 8.0
    cross_nfet_w: float = 2.0
    cross_pfet_w: float = 2.0
    reset_w: float = 1.0
    l: float = 0.5
    ring: float = RING_WIDTH
    kit: str = "sky130"

    ports = PORTS
    uses = {"vdd": "POWER", "vss": "GROUND"}

    @property
    def name(self):
        return (f"strongarm_w{number_name(self.input_w)}_l{number_name(self.input_l)}"
                f"_f{self.input_fingers}_t{number_name(self.tail_w)}"
                f"_n{number_name(self.cross_nfet_w)}_p{number_name(self.cross_pfet_w)}"
                f"_r{number_name(self.reset_w)}_l{number_name(self.l)}"
                + variant_suffix(1, self.ring, RING_WIDTH))

    def pair(self):
        return DiffPair("nfet", self.input_w, self.input_l, self.input_fingers, kit=self.kit)

    def devices(self):
        """Drain, gate, source and kind of every device, the input pair first."""
        return {
            "input_a": ("xa", "ia", "common", "nfet"),
            "input_b": ("xb", "ib", "common", "nfet"),
            "tail": ("common", "clk", "vss", "nfet"),
            "cross_na": ("oa", "ob", "xa", "nfet"),
            "cross_nb": ("ob", "oa", "xb", "nfet"),
            "cross_pa": ("oa", "ob", "vdd", "pfet"),
            "cross_pb": ("ob", "oa", "vdd", "pfet"),
            "reset_oa": ("oa", "clk", "vdd", "pfet"),
            "reset_ob": ("ob", "clk", "vdd", "pfet"),
            "reset_xa": ("xa", "clk", "vdd", "pfet"),
            "reset_xb": ("xb", "clk", "vdd", "pfet"),
        }

    def halves(self):
        """Finger widths of the devices drawn as two halves."""
        return {"tail": self.tail_w / 2, "cross_n": self.cross_nfet_w / 2,
                "cross_p": self.cross_pfet_w / 2, "reset": self.reset_w / 2}

    def check(self):
        check_numbers(self)
        tech = technologies.load(self.kit)
        try:
            self.pair().check()
        except ValueError as error:
            raise ValueError(f"{self.name}: input pair: {error}") from None
        check_ring_width(tech, self.name, self.ring)
        for label, width in self.halves().items():
            try:
                to_nm(tech, width)
            except ValueError:
                raise ValueError(f"{self.name}: the {label} finger of {width:g} um, half "
                                 "its device, is off the drawing grid") from None
        for row in self.nfet_rows() + self.pfet_rows():
            try:
                row.check(tech)
            except ValueError as error:
                raise ValueError(f"{self.name}: {', '.join(sorted(set(row.devices)))} "
                                 f"finger: {error}") from None
        return tech

    def nfet_rows(self):
        """Tail, input pair and regenerative nfets, bottom up."""
        half = self.halves()
        rows = [MosRow("nfet", half["tail"], self.l, ("vss", "common", "vss"),
                       ("clk", "clk"), ("tail", "tail"))]
        for row in self.pair().rows():
            rows.append(MosRow("nfet", self.input_w, self.input_l,
                               tuple(PAIR_NETS[net] for net in row.strips),
                               tuple(PAIR_NETS[net] for net in row.gates),
                               tuple(PAIR_DEVICES[name] for name in row.devices)))
        rows += facing("nfet", half["cross_n"], self.l,
                       [(("cross_na", "xa", "oa", "ob"), ("cross_nb", "xb", "ob", "oa"))])
        return rows

    def pfet_rows(self):
        """Regenerative pfets, then the resets of the outputs and of the input pair's drains."""
        half = self.halves()
        cross = facing("pfet", half["cross_p"], self.l,
                       [(("cross_pa", "vdd", "oa", "ob"), ("cross_pb", "vdd", "ob", "oa"))])
        resets = facing("pfet", half["reset"], self.l,
                        [(("reset_oa", "vdd", "oa", "clk"), ("reset_ob", "vdd", "ob", "clk")),
                         (("reset_xa", "vdd", "xa", "clk"), ("reset_xb", "vdd", "xb", "clk"))])
        return cross + resets

    def fingers(self):
        return list_fingers(self.nfet_rows() + self.pfet_rows(), self.devices())

    def spice(self):
        tech = self.check()
        return subcircuit(tech, self.name, self.ports, self.fingers())

    def regions(self):
        """The nfet and pfet regions with the twin nets that mirror them."""
        return (Region("nfet", tuple(self.nfet_rows()), TWINS),
                Region("pfet", tuple(self.pfet_rows()), TWINS))

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        canvas, _, _ = draw_wells(canvas, *self.regions(), self.ports, self.ring, INNER)
        return canvas

    def intent(self):
        groups = [(name.rstrip("_"), (f"{name}a", f"{name}b")) for name in GROUPS]
        return intent(self.name, "StrongArmLatch", self.ports, INNER,
                      self.nfet_rows() + self.pfet_rows(), self.fingers(), groups,
                      [members for _, members in groups])
