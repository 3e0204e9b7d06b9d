import klayout.db as kdb
import pytest

from lovprim.primitives import DiffPair, NwellRing, Switch, TapRing
from lovprim.tech import sky130

BARE = {
    "tap_small": (TapRing(5, 5), "vss"),
    "tap_large": (TapRing(24, 12, 0.5), "vss"),
    "nwell_small": (NwellRing(5, 5), "vdd"),
    "nwell_large": (NwellRing(24, 12, 0.5), "vdd"),
}
ENCLOSING = {
    "tapring_w5_h5_r0p34_switch_nfet_w1_l0p5": "vss",
    "tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2": "vss",
    "nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5": "vdd",
    "nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2": "vdd",
}
CHAIN = ["tap", "licon", "li1", "mcon", "met1"]


def ring_nets(layout):
    """Nets of the tap-to-met1 stack read from a layout, each named by its labels."""
    cell = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*sky130.LAYERS[name]), name)
              for name in CHAIN}
    label = l2n.make_text_layer(layout.layer(*sky130.LABELS["met1"]), "met1_label")
    for name in CHAIN:
        l2n.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], label)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = {}
    for net in circuit.each_net():
        tap = l2n.shapes_of_net(net, layers["tap"], True)
        nets[net.name or ""] = tap.area()
    return nets


def holes(layout, name):
    return [polygon.holes() for polygon in merged(layout, name).each()]


def merged(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(*sky130.LAYERS[name]))).merged()


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("case", BARE)
def test_bare_ring_is_one_net_named_by_its_port(case):
    ring, net = BARE[case]
    assert list(ring_nets(ring.draw().layout)) == [net]


@pytest.mark.parametrize("case", BARE)
def test_bare_ring_is_closed_on_every_layer(case):
    layout = BARE[case][0].draw().layout
    for name in ("tap", "li1", "met1"):
        assert holes(layout, name) == [1], name


def test_ring_with_a_side_cut_shows():
    layout = TapRing(5, 5).draw().layout
    cell = layout.top_cell()
    top = cell.bbox().top - round(sky130.RULES["hvi.enclosure"] / sky130.DBU_UM)
    for name in ("tap", "li1", "met1"):
        shapes = cell.shapes(layout.layer(*sky130.LAYERS[name]))
        for shape in list(shapes.each()):
            if shape.bbox().top == top:
                shapes.erase(shape)
    for name in ("tap", "li1", "met1"):
        assert holes(layout, name) == [0], name


@pytest.mark.parametrize("case", ["nwell_small", "nwell_large"])
def test_nwell_ring_well_and_marker(case):
    layout = BARE[case][0].draw().layout
    well = merged(layout, "nwell")
    tap = merged(layout, "tap")
    assert well.count() == 1
    margin = round(sky130.RULES["diff/tap.19"] / sky130.DBU_UM)
    assert well.bbox() == tap.bbox().enlarged(margin, margin)
    assert (merged(layout, "hvi") ^ well).is_empty()
    assert merged(layout, "psdm").is_empty()
    assert (tap - merged(layout, "nsdm")).is_empty()


def test_nwell_ring_with_a_narrow_hole_fails():
    with pytest.raises(ValueError, match="inner box is narrower"):
        NwellRing(0.625, 5).check()
    NwellRing(0.63, 5).check()


def test_ring_without_contacts_splits_into_nets():
    canvas = TapRing(5, 5).draw()
    canvas.cell.clear(canvas.layer("licon"))
    assert len(ring_nets(canvas.layout)) > 1


@pytest.mark.parametrize("cell", ENCLOSING)
def test_enclosing_ring_carries_the_body_of_its_device(built, cell):
    net = ENCLOSING[cell]
    layout = read(built / "gds" / f"{cell}.gds")
    nets = ring_nets(layout)
    assert nets[net] == pytest.approx(merged(layout, "tap").area())
    for layer in ("tap", "li1", "met1"):
        assert max(holes(layout, layer)) == 1, layer
    tap = merged(layout, "tap")
    hole = kdb.Region(tap.bbox()) - tap
    assert (merged(layout, "diff") - hole).is_empty()

    lines = (built / "spice" / f"{cell}.spice").read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices and all(words[4] == net for words in devices)
    assert lines[1].split()[-1] == net and "body" not in " ".join(lines)


@pytest.mark.parametrize("cell", [name for name in ENCLOSING if name.startswith("nwell")])
def test_enclosed_pfet_shares_the_ring_well(built, cell):
    layout = read(built / "gds" / f"{cell}.gds")
    well = merged(layout, "nwell")
    assert well.count() == 1
    assert (merged(layout, "diff") - well).is_empty()


def test_enclosing_ring_keeps_the_device_ports():
    ring = NwellRing(24, 12, 0.5, DiffPair("pfet", 4, 0.5, 2))
    assert ring.ports == ("da", "db", "ga", "gb", "s", "vdd")
    assert ring.uses == {"vdd": "POWER"}
    assert ring.intent()["rings"][0]["net"] == "vdd"
    assert ring.intent()["devices"]["A"]["body"] == "vdd"


def test_ring_of_the_wrong_kind_fails():
    with pytest.raises(ValueError, match="a tap ring encloses only nfet pairs"):
        TapRing(5, 5, encloses=Switch("pfet", 1, 0.5)).check()
    with pytest.raises(ValueError, match="an n-well ring encloses only pfet pairs"):
        NwellRing(5, 5, encloses=Switch("nfet", 1, 0.5)).check()
    with pytest.raises(ValueError, match="not TapRing"):
        TapRing(8, 8, encloses=TapRing(5, 5)).check()


def test_ring_too_small_for_its_device_fails():
    with pytest.raises(ValueError, match="needs an inner box of 4.520 by 3.910 um"):
        TapRing(4.515, 5, encloses=Switch("nfet", 1, 0.5)).check()
    with pytest.raises(ValueError, match="needs an inner box of 4.520 by 3.910 um"):
        TapRing(5, 3.905, encloses=Switch("nfet", 1, 0.5)).check()
    TapRing(4.52, 3.91, encloses=Switch("nfet", 1, 0.5)).check()


def test_enclosed_device_with_its_own_ring_width_fails():
    with pytest.raises(ValueError, match="give the width to the enclosing ring"):
        TapRing(5, 5, encloses=Switch("nfet", 1, 0.5, ring=0.5)).check()
