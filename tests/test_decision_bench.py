import math

import pytest

from lovprim.comparator import sizing
from lovprim.tech import sky130
from test_benches import BENCHES, TROUBLE, run_standin
from test_comparator import folder  # noqa: F401
from test_comparator import run as run_schematic

DECK = BENCHES / "decision.sp"
# the stand-in's state crosses half way 10 ps times ln 2 after its delay
SETTLING_NS = 0.01 * math.log(2)
# last search interval of 31.25 uV, its middle taken
RESOLUTION_MV = 2 / 64
# each device's instance paths inside the comparator, the latch's drawn as two halves
LATCH = {"crossna": ("nfet", ["xlatch.xcross_na1", "xlatch.xcross_na2"]),
         "crosspa": ("pfet", ["xlatch.xcross_pa1", "xlatch.xcross_pa2"]),
         "crossnb": ("nfet", ["xlatch.xcross_nb1", "xlatch.xcross_nb2"]),
         "crosspb": ("pfet", ["xlatch.xcross_pb1", "xlatch.xcross_pb2"]),
         "buffera1n": ("nfet", ["xoutput.xbuffera1n"]),
         "buffera1p": ("pfet", ["xoutput.xbuffera1p"])}


def run(tmp_path, changes=()):
    return run_standin(tmp_path, "decision", changes)


@pytest.mark.parametrize("positive, negative", [(1.5, 2.5), (2.5, 1.5)])
def test_delay_is_the_greater_of_the_two_signs(tmp_path, positive, negative):
    code, log, figures = run(tmp_path, [(".param positive=1.5n", f".param positive={positive}n"),
                                        (".param negative=2.5n", f".param negative={negative}n")])
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["positive_ns"] == [pytest.approx(positive + SETTLING_NS, abs=0.02)]
    assert figures["negative_ns"] == [pytest.approx(negative + SETTLING_NS, abs=0.02)]
    assert figures["delay_ns"] == [pytest.approx(max(positive, negative) + SETTLING_NS, abs=0.02)]


@pytest.mark.parametrize("trip", [0.15, -0.15, 3.9, -3.9])
def test_search_finds_the_trip_point(tmp_path, trip):
    code, log, figures = run(tmp_path, [(".param trip=0.15m", f".param trip={trip}m")])
    assert code == 0 and not TROUBLE.search(log), log
    found, = figures["trip_mv"]
    assert abs(found - trip) <= RESOLUTION_MV / 2 + 1e-6


@pytest.mark.parametrize("drift", ["1.5m", "-1.5m"])
def test_wrong_decision_prints_no_delay(tmp_path, drift):
    _, _, settled = run(tmp_path)
    _, log, figures = run(tmp_path, [(".param drift=0", f".param drift={drift}")])
    assert figures["trial"] == settled["trial"], log
    assert "delay_ns" not in figures, log


@pytest.mark.parametrize("trip", [4.5, -4.5])
def test_search_at_its_window_edge_prints_no_delay(tmp_path, trip):
    _, log, figures = run(tmp_path, [(".param trip=0.15m", f".param trip={trip}m")])
    assert "delay_ns" not in figures, log


def balance_point(folder):
    """gm, gds and cgg of the latch devices with clk high and the latch at its balance."""
    lines = ["comparator latch held at its balance point",
             "xdut vdd 0 inp inn ibias az clk outp outn comparator",
             "vvdd vdd 0 3.3", "ibias vdd ibias 5u", "vaz az 0 3.3", "vclk clk 0 3.3",
             "vinp inp 0 1.65", "vinn inn 0 1.65",
             ".nodeset v(xdut.oa)=1.6 v(xdut.ob)=1.6 v(xdut.xlatch.xa)=0.3 "
             "v(xdut.xlatch.xb)=0.3",
             ".control", "op", "let imbalance = v(xdut.oa) - v(xdut.ob)", "print imbalance"]
    for name, (kind, paths) in LATCH.items():
        model = sky130.DEVICES[kind]
        for quantity in ("gm", "gds", "cgg"):
            total = " + ".join(f"@m.xdut.{path}.m{model}[{quantity}]" for path in paths)
            lines += [f"let {quantity}_{name} = {total}", f"print {quantity}_{name}"]
    figures = run_schematic(folder, "balance", [*lines, ".endc", ".end"])
    assert abs(figures["imbalance"][0]) < 1e-3, "the latch left its balance point"
    return {name: values[0] for name, values in figures.items()}


def latch_time_constant(comparator, point):
    """C / gm of one latch output at the balance point.

    The node holds the gates of the opposite regenerative pair and of its buffer,
    their gate-source overlaps, the regenerative pairs' gate-drain overlaps twice
    over, since the two outputs move apart, the buffer's gate-drain overlap times
    one plus its gain, and the reset device's drain overlap.
    """
    overlap = sizing.OVERLAP_PER_UM
    logic = comparator.logic
    cross = comparator.cross_nfet_w + comparator.cross_pfet_w
    buffer = logic.nfet_w + logic.pfet_w
    gates = sum(point[f"cgg_{name}"] for name in ("crossnb", "crosspb", "buffera1n", "buffera1p"))
    gain = ((point["gm_buffera1n"] + point["gm_buffera1p"])
            / (point["gds_buffera1n"] + point["gds_buffera1p"]))
    capacitance = (gates + overlap * (cross + buffer) + 4 * overlap * cross
                   + overlap * buffer * (1 + gain) + overlap * comparator.reset_w)
    return capacitance / (point["gm_crossna"] + point["gm_crosspa"])


def logic_delay(comparator, tables):
    """Two buffers, two NAND gates and the output inverter, each charging its load to
    mid-supply with the on current of its driving device."""
    overlap = sizing.OVERLAP_PER_UM
    logic = comparator.logic
    nfet = tables["nfet", logic.l, "tt"]
    pfet = tables["pfet", logic.l, "tt"]
    half = sizing.VDD / 2
    pull_down = sizing.vgs_at(nfet, sizing.VDD, "id_per_um") * logic.nfet_w
    pull_up = sizing.vgs_at(pfet, sizing.VDD, "id_per_um") * logic.pfet_w
    gate = ((sizing.vgs_at(nfet, half, "cgg_per_um") + 2 * overlap) * logic.nfet_w
            + (sizing.vgs_at(pfet, half, "cgg_per_um") + 2 * overlap) * logic.pfet_w)
    inverter = 2 * overlap * (logic.nfet_w + logic.pfet_w)
    nand = 2 * overlap * (logic.nfet_w + 2 * logic.pfet_w)
    buffers = (gate + inverter) * half * (1 / pull_up + 1 / pull_down)
    # the falling NAND output goes through two nfets in series
    nands = (2 * gate + nand) * half * (1 / pull_up + 2 / pull_down)
    return buffers + nands + inverter * half / pull_up


def test_decision_time_against_the_latch_time_constant(folder):  # noqa: F811
    figures = run_schematic(folder, "decision", DECK.read_text().splitlines())
    assert len(figures.get("delay_ns", [])) == 1
    comparator, _ = sizing.size()
    tables = sizing.load_tables()
    preamplifier = sizing.analyse(comparator, "tt", tables, sizing.load_coefficients())
    imbalance = 1e-3 * preamplifier["share"] * preamplifier["gain"]
    regeneration = (latch_time_constant(comparator, balance_point(folder))
                    * math.log(sizing.VDD / 2 / imbalance))
    estimate = (regeneration + logic_delay(comparator, tables)) * 1e9

    # The stage delays take a step at each input, while the latch outputs and the
    # gates after them swing in 0.1 ns or more, so the estimate comes out low.
    assert 0.8 * estimate <= figures["delay_ns"][0] <= 1.6 * estimate
