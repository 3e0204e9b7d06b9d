import klayout.db as kdb
import pytest

from lovprim.primitives import NwellRing, TapRing
from lovprim.tech import sky130

RINGS = {
    "tapring_w5_h5_r0p34": "vss",
    "tapring_w24_h12_r0p5": "vss",
    "nwellring_w5_h5_r0p34": "vdd",
    "nwellring_w24_h12_r0p5": "vdd",
}


def ring_nets(layout):
    """Nets of a ring read from its layout, each with the labels that name it."""
    cell = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*sky130.LAYERS[name]), name)
              for name in ("tap", "licon", "li1", "mcon", "met1")}
    label = l2n.make_text_layer(layout.layer(*sky130.LABELS["met1"]), "met1_label")
    chain = ["tap", "licon", "li1", "mcon", "met1"]
    for name in chain:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met1"], label)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    return [net.name or "" for net in circuit.each_net()]


def holes(layout, name):
    region = kdb.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(*sky130.LAYERS[name]))).merged()
    return [polygon.holes() for polygon in region.each()]


def merged(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(
        layout.layer(*sky130.LAYERS[name]))).merged()


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("cell", RINGS)
def test_ring_is_one_net_named_by_its_port(built, cell):
    layout = read(built / "gds" / f"{cell}.gds")
    assert ring_nets(layout) == [RINGS[cell]]


@pytest.mark.parametrize("cell", RINGS)
def test_ring_is_closed_on_every_layer(built, cell):
    layout = read(built / "gds" / f"{cell}.gds")
    for name in ("tap", "li1", "met1"):
        assert holes(layout, name) == [1], name


def test_ring_with_a_side_cut_shows(built):
    layout = read(built / "gds" / "tapring_w5_h5_r0p34.gds")
    cell = layout.top_cell()
    top = cell.bbox().top - round(sky130.RULES["hvi.enclosure"] / sky130.DBU_UM)
    for name in ("tap", "li1", "met1"):
        shapes = cell.shapes(layout.layer(*sky130.LAYERS[name]))
        for shape in list(shapes.each()):
            if shape.bbox().top == top:
                shapes.erase(shape)
    for name in ("tap", "li1", "met1"):
        assert holes(layout, name) == [0], name


@pytest.mark.parametrize("cell", [name for name in RINGS if name.startswith("nwell")])
def test_nwell_ring_well_and_marker(built, cell):
    layout = read(built / "gds" / f"{cell}.gds")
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
