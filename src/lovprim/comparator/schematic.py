from dataclasses import dataclass

from lovprim import tech as technologies
from lovprim.comparator.latch import StrongArmLatch
from lovprim.comparator.logic import EqualisePulse, PhaseDriver, SrLatch
from lovprim.primitives import CapArray, DiffPair, Mirror, Switch

PORTS = ("vdd", "vss", "inp", "inn", "ibias", "az", "clk", "outp", "outn")
CORE_PORTS = ("vdd", "vss", "ga", "gb", "ibias", "clk", "outp", "outn")


@dataclass(frozen=True)
class Logic:
    """Width and length of the nfet and pfet of a static gate, in micrometres."""

    nfet_w: float = 1.0
    pfet_w: float = 2.0
    l: float = 0.5


@dataclass(frozen=True)
class Comparator:
    """The auto-zeroed comparator: preamplifier, StrongARM latch and SR latch.

    The preamplifier pair takes the sampling capacitors' top plates on its
    gates, and an auto-zero switch joins each gate to its drain. Its loads are
    pfet current sources mirrored from the bias leg, in parallel with pfet
    diodes. The equaliser shorts the preamplifier outputs, and the clamps pull
    them to the pfet bias node, from each fall of clk and from the end of
    auto-zero until a delayed copy has fallen too. The neutraliser hangs a copy
    of the latch's input charge on each output, driven the other way by clk.
    """

    pair_w: float = 2.0
    pair_l: float = 1.0
    pair_fingers: int = 4
    tail_w: float = 2.0
    tail_l: float = 1.0
    load_w: float = 0.5
    load_l: float = 2.0
    switch_device: str = "pfet"
    switch_w: float = 1.0
    switch_l: float = 0.5
    equaliser_w: float = 2.0
    neutraliser_w: float = 2.0
    neutraliser_l: float = 1.0
    neutraliser_fingers: int = 4
    capacitor_side: float = 4.2
    latch_w: float = 8.0
    latch_l: float = 1.0
    latch_fingers: int = 4
    latch_tail_w: float = 8.0
    cross_nfet_w: float = 8.0
    cross_pfet_w: float = 2.0
    reset_w: float = 1.0
    delay_w: float = 0.42
    delay_l: float = 4.0
    delay_load_side: float = 4.0
    logic: Logic = Logic()
    kit: str = "sky130"

    def pair(self):
        return DiffPair("nfet", self.pair_w, self.pair_l, self.pair_fingers, kit=self.kit)

    def bias(self):
        """nfet mirror of the bias input: the tail at four times, the pfet bias leg at once."""
        return Mirror("nfet", self.tail_w, self.tail_l, "1:4:1", 2, kit=self.kit)

    def sources(self):
        """pfet mirror of the bias leg onto the two loads, 7/8 of each side's current."""
        return Mirror("pfet", self.load_w, self.load_l, "4:7:7", 2, kit=self.kit)

    def diodes(self):
        """The loads' diodes, a matched pfet pair with each gate on its own drain."""
        return DiffPair("pfet", self.load_w, self.load_l, 2, kit=self.kit)

    def switch(self):
        """The auto-zero switch, a pfet since the gates sit at 2.1 V and above.

        With the body effect of that level an nfet with its gate at 3.3 V barely
        conducts, and at ss_hot it left the drains of one sample 0.2 V apart at the
        end of auto-zero.
        """
        return Switch(self.switch_device, self.switch_w, self.switch_l, kit=self.kit)

    def equaliser(self):
        """A pfet switch, since the outputs sit too high for an nfet to conduct well."""
        return Switch("pfet", self.equaliser_w, self.switch_l, kit=self.kit)

    def neutraliser(self):
        """An nfet pair on each output, its gates on the output and every strip on clk.

        When clk falls its channels form as the latch's input pair loses its own,
        and when clk rises they vanish as the latch's form, so each edge of clk
        moves the outputs by the difference of the two. Without it the latch's
        reset lifted both outputs by about 0.7 V, which the clamps could not
        bring back alike after every decision, and the first comparison after
        auto-zero tripped apart from the later ones. Each output has a whole pair
        of its own, and the two pairs are placed as mirror images, so that their
        rails meet the outputs alike.
        """
        return DiffPair("nfet", self.neutraliser_w, self.neutraliser_l,
                        self.neutraliser_fingers, kit=self.kit)

    def capacitors(self):
        return CapArray(self.capacitor_side, self.capacitor_side, "4:4", kit=self.kit)

    def latch(self):
        """The StrongARM latch, its regenerative nfets four times the width of its pfets.

        With nfets of 2 um the regenerative pair gave the largest share of the
        offset left after auto-zero on the extracted layout, 0.68 mV of 1.01 mV
        rms at tt in the study "Sources of the offset after auto-zero".
        """
        return StrongArmLatch(self.latch_w, self.latch_l, self.latch_fingers, self.latch_tail_w,
                              self.cross_nfet_w, self.cross_pfet_w, self.reset_w,
                              kit=self.kit)

    def output(self):
        """Buffers, SR latch and output inverters.

        Two inverters buffer each latch output. Driven straight into the SR
        latch, each output saw a load that depended on the latch's last state,
        and the comparator kept its decision with the input 0.75 mV past its
        trip point.
        """
        logic = self.logic
        return SrLatch(logic.nfet_w, logic.pfet_w, logic.l, kit=self.kit)

    def pulse(self):
        logic = self.logic
        return EqualisePulse(logic.nfet_w, logic.pfet_w, logic.l, kit=self.kit,
                             delay_w=self.delay_w, delay_l=self.delay_l,
                             load_side=self.delay_load_side)

    def phases(self):
        logic = self.logic
        return PhaseDriver(logic.nfet_w, logic.pfet_w, logic.l, kit=self.kit)

    def cells(self, core=False):
        """The comparator's own cells, drawn and signed off apart from the primitives."""
        cells = [self.latch(), self.output(), self.pulse()]
        if not core:
            cells.append(self.phases())
        return cells

    def primitives(self, core=False):
        cells = [self.pair(), self.bias(), self.sources(), self.diodes(), self.switch(),
                 self.equaliser()]
        if self.neutraliser() not in cells:
            cells.append(self.neutraliser())
        if not core:
            cells.append(self.capacitors())
        return cells

    def check(self):
        tech = technologies.load(self.kit)
        for cell in self.primitives() + self.cells():
            cell.check()
        if self.latch_w * self.latch_l * self.latch_fingers < 32 - 1e-9:
            raise ValueError("the latch input pair needs at least 32 um2 a side, not "
                             f"{self.latch_w * self.latch_l * self.latch_fingers:g}")
        return tech

    def body(self, az="az"):
        """The preamplifier, the equaliser, the latch and the logic, one instance each."""
        self.check()
        lines = []

        # preamplifier
        lines.append(f"Xpair da db ga gb tail vss {self.pair().name}")
        lines.append(f"Xbias ibias tail pbias vss vss {self.bias().name}")
        lines.append(f"Xsources pbias da db vdd vdd {self.sources().name}")
        lines.append(f"Xdiodes da db da db vdd vdd {self.diodes().name}")

        # equaliser from each fall of clk or az to the fall of its delayed copy
        equaliser = self.equaliser().name
        lines.append(f"Xequaliser da db equaliseb equalise vdd {equaliser}")
        lines.append(f"Xpulse clk {az} equalise equaliseb vdd vss {self.pulse().name}")

        # Pull both outputs to the pfet bias node while they are shorted. The latch's
        # reset lifts them close to the supply, where the diodes are off and only the
        # small excess of the tail over the sources would bring them back.
        lines.append(f"Xclampa da pbias equaliseb equalise vdd {equaliser}")
        lines.append(f"Xclampb db pbias equaliseb equalise vdd {equaliser}")

        # latch, its neutraliser, buffers and sr latch
        neutraliser = self.neutraliser().name
        lines.append(f"Xneutralisera clk clk da da clk vss {neutraliser}")
        lines.append(f"Xneutraliserb clk clk db db clk vss {neutraliser}")
        lines.append(f"Xlatch da db clk oa ob vdd vss {self.latch().name}")
        lines.append(f"Xoutput oa ob outp outn vdd vss {self.output().name}")
        return lines

    def core_spice(self):
        lines = []
        for cell in self.primitives(core=True) + self.cells(core=True):
            lines += cell.spice()
        return [*lines, f".subckt comparator_core {' '.join(CORE_PORTS)}", *self.body("vss"),
                ".ends comparator_core"]

    def spice(self):
        self.check()
        lines = []
        for cell in self.primitives() + self.cells():
            lines += cell.spice()
        switch = self.switch().name
        if self.switch_device == "pfet":
            phases = "azb az vdd"
        else:
            phases = "az azb vss"
        return [
            *lines,
            f".subckt comparator {' '.join(PORTS)}",
            *self.body(),
            f"Xcapacitors ga inp gb inn vss vss {self.capacitors().name}",
            f"Xautozeroa ga da {phases} {switch}",
            f"Xautozerob gb db {phases} {switch}",
            f"Xphases az azb vdd vss {self.phases().name}",
            ".ends comparator",
        ]
