from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.devices import MosRow
from lovprim.geometry import Canvas
from lovprim.names import check_numbers, number_name, variant_suffix
from lovprim.primitives.rings import RING_WIDTH, check_ring_width
from lovprim.primitives.wells import (SUPPLY, Region, draw_wells, intent, list_fingers,
                                      subcircuit)

# Refuse a smaller load, since the pulse must outlast the 5 ns after the fall of
# clk by which the input settles. In the recovery bench at ff_cold the pulse
# lasts 7.28 ns with a load of 4 um a side and 6.08 ns with 3.5 um.
LEAST_LOAD_UM = 3.5


@dataclass(frozen=True)
class Gate:
    """A static gate: inverter, nand or nor, named as its devices are."""

    kind: str
    name: str
    output: str
    inputs: tuple

    def segment(self, device):
        """Strips, gates, finger names and each finger's drain, gate and source."""
        out = self.output
        supply = SUPPLY[device]
        mid = f"{self.name}_mid"
        if self.kind == "inverter":
            (source,) = self.inputs
            name = f"{self.name}{device[0]}"
            return ((out, supply), (source,), (name,), {name: (out, source, supply)})
        first, second = self.inputs
        one, two = f"{self.name}{device[0]}1", f"{self.name}{device[0]}2"
        series = (self.kind == "nand") == (device == "nfet")
        if series and device == "nfet":
            return ((out, mid, supply), (first, second), (one, two),
                    {one: (out, first, mid), two: (mid, second, supply)})
        if series:
            return ((out, mid, supply), (second, first), (two, one),
                    {two: (out, second, mid), one: (mid, first, supply)})
        return ((out, supply, out), (first, second), (one, two),
                {one: (out, first, supply), two: (out, second, supply)})


def chain(device, w, l, gates):
    """One row of the gates' fingers, sharing strips where nets meet.

    Gates whose strips cannot meet are parted by a dummy finger with its gate
    on the supply, which keeps the diffusion whole.
    """
    supply = SUPPLY[device]
    strips, nets, names, terminals = [], [], [], {}
    for gate in gates:
        segment_strips, segment_gates, segment_names, owned = gate.segment(device)
        terminals.update(owned)
        forward = (list(segment_strips), list(segment_gates), list(segment_names))
        backward = tuple(list(reversed(part)) for part in forward)
        if not strips:
            chosen = backward if segment_strips[0] == supply else forward
            strips += chosen[0]
        elif segment_strips[0] == strips[-1]:
            chosen = forward
            strips += chosen[0][1:]
        elif segment_strips[-1] == strips[-1]:
            chosen = backward
            strips += chosen[0][1:]
        else:
            chosen = backward if segment_strips[0] == supply else forward
            nets.append(supply)
            names.append("dummy")
            strips += chosen[0]
        nets += chosen[1]
        names += chosen[2]
    return MosRow(device, w, l, tuple(strips), tuple(nets), tuple(names)), terminals


@dataclass(frozen=True)
class LogicCell:
    """Static gates of thick-oxide devices, the nfets in a tap ring, the pfets in an n-well ring."""

    nfet_w: float = 1.0
    pfet_w: float = 2.0
    l: float = 0.5
    ring: float = RING_WIDTH
    kit: str = "sky130"

    uses = {"vdd": "POWER", "vss": "GROUND"}
    twins = ()

    def extra_rows(self):
        """Rows of other sizes: nfet rows under the gates and pfet rows over them."""
        return [], [], {}

    def rows(self):
        nfet, nfet_terminals = chain("nfet", self.nfet_w, self.l, self.gates())
        pfet, pfet_terminals = chain("pfet", self.pfet_w, self.l, self.gates())
        lower, upper, terminals = self.extra_rows()
        return [*lower, nfet], [pfet, *upper], {**nfet_terminals, **pfet_terminals,
                                                **terminals}

    def check(self):
        check_numbers(self)
        tech = technologies.load(self.kit)
        check_ring_width(tech, self.name, self.ring)
        nfet, pfet, _ = self.rows()
        for row in nfet + pfet:
            try:
                row.check(tech)
            except ValueError as error:
                names = ", ".join(sorted(set(row.devices) - {"dummy"}))
                raise ValueError(f"{self.name}: {row.device} {names}: {error}") from None
        return tech

    def fingers(self):
        nfet, pfet, terminals = self.rows()
        return list_fingers(nfet + pfet, terminals)

    def inner(self):
        """Nets of the cell that are no port, named by probe texts for the geometric check."""
        nets = []
        for _, drain, gate, source, *_ in self.fingers():
            for net in (drain, gate, source):
                if net not in self.ports and net not in nets:
                    nets.append(net)
        return nets

    def spice(self):
        tech = self.check()
        return subcircuit(tech, self.name, self.ports, self.fingers())

    def draw(self):
        tech = self.check()
        canvas = Canvas(tech, self.name)
        nfet, pfet, _ = self.rows()
        canvas, _, _ = draw_wells(canvas, Region("nfet", tuple(nfet), self.twins),
                                  Region("pfet", tuple(pfet), self.twins), self.ports, self.ring,
                                  self.inner())
        return canvas

    def intent(self):
        nfet, pfet, _ = self.rows()
        return intent(self.name, type(self).__name__, self.ports, self.inner(), nfet + pfet,
                      self.fingers())

    def sizes(self):
        return (f"n{number_name(self.nfet_w)}_p{number_name(self.pfet_w)}_l{number_name(self.l)}"
                + variant_suffix(1, self.ring, RING_WIDTH))


@dataclass(frozen=True)
class SrLatch(LogicCell):
    """Two inverters buffering each latch output, the NAND SR latch and its output inverters."""

    ports = ("oa", "ob", "outp", "outn", "vdd", "vss")

    # The latch outputs load the StrongARM latch, which resolves an imbalance of a
    # tenth of a femtofarad as millivolts of offset, so both sides' rails are drawn
    # as mirror images.
    twins = (("oa", "ob"), ("oa1", "ob1"), ("oa2", "ob2"), ("q", "qb"), ("outp", "outn"))

    @property
    def name(self):
        return f"srlatch_{self.sizes()}"

    def gates(self):
        return [Gate("inverter", "buffera1", "oa1", ("oa",)),
                Gate("inverter", "buffera2", "oa2", ("oa1",)),
                Gate("nand", "seta", "q", ("oa2", "qb")),
                Gate("inverter", "outputp", "outp", ("q",)),
                Gate("inverter", "outputn", "outn", ("qb",)),
                Gate("nand", "setb", "qb", ("ob2", "q")),
                Gate("inverter", "bufferb2", "ob2", ("ob1",)),
                Gate("inverter", "bufferb1", "ob1", ("ob",))]


@dataclass(frozen=True)
class PhaseDriver(LogicCell):
    """The inverter that makes azb, the complement of az, for the auto-zero switches."""

    ports = ("az", "azb", "vdd", "vss")

    @property
    def name(self):
        return f"phasedriver_{self.sizes()}"

    def gates(self):
        return [Gate("inverter", "phase", "azb", ("az",))]


@dataclass(frozen=True)
class EqualisePulse(LogicCell):
    """The equalising pulse: high from each fall of busy until a slow copy of it has fallen.

    busy is high while clk or az is high, so that the pulse follows every fall
    of clk and also the end of auto-zero. A slow inverter of long, narrow
    devices, loaded by an nfet gate of load_side a side, delays busy. A narrow,
    long inverter and one of the logic's size square it up, a NOR of busy and the
    delayed copy makes the pulse, and an inverter its complement.
    """

    delay_w: float = 0.42
    delay_l: float = 4.0
    load_side: float = 4.0
    late_w: float = 0.42
    late_l: float = 1.0

    ports = ("clk", "az", "equalise", "equaliseb", "vdd", "vss")

    @property
    def name(self):
        return (f"pulse_w{number_name(self.delay_w)}_l{number_name(self.delay_l)}"
                f"_c{number_name(self.load_side)}_{self.sizes()}")

    def check(self):
        check_numbers(self)
        if self.load_side < LEAST_LOAD_UM - 1e-9:
            raise ValueError(f"{self.name}: a gate load of {self.load_side:g} um a side is "
                             f"under {LEAST_LOAD_UM:g} um, which keeps the pulse clear of "
                             "the input's settling")
        return super().check()

    def gates(self):
        return [Gate("nor", "ready", "ready", ("clk", "az")),
                Gate("inverter", "busy", "busy", ("ready",)),
                Gate("inverter", "lateb", "clklateb", ("clklate",)),
                Gate("nor", "equalise", "equalise", ("busy", "clklateb")),
                Gate("inverter", "equaliseb", "equaliseb", ("equalise",))]

    def extra_rows(self):
        load = MosRow("nfet", self.load_side, self.load_side, ("vss", "vss"), ("slow",),
                      ("delayload",))
        slow_n = MosRow("nfet", self.delay_w, self.delay_l, ("slow", "vss"), ("busy",),
                        ("delayn",))
        slow_p = MosRow("pfet", self.delay_w, self.delay_l, ("slow", "vdd"), ("busy",),
                        ("delayp",))
        # The inverter after the slow node conducts from both rails while that node
        # ramps, so it is narrow and long. At the logic's own size it drew about
        # 6 uA of the supply at ss_hot.
        late_n = MosRow("nfet", self.late_w, self.late_l, ("clklate", "vss"), ("slow",),
                        ("laten",))
        late_p = MosRow("pfet", self.late_w, self.late_l, ("clklate", "vdd"), ("slow",),
                        ("latep",))
        terminals = {"delayload": ("vss", "slow", "vss"), "delayn": ("slow", "busy", "vss"),
                     "delayp": ("slow", "busy", "vdd"), "laten": ("clklate", "slow", "vss"),
                     "latep": ("clklate", "slow", "vdd")}
        return [load, slow_n, late_n], [late_p, slow_p], terminals
