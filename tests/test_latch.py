import dataclasses
import json
import re

import klayout.db as kdb
import pytest

from lovprim import views
from lovprim.check import geometry
from lovprim.comparator.latch import INNER, TWINS, StrongArmLatch
from lovprim.comparator.schematic import Comparator
from lovprim.devices import MosRow
from lovprim.geometry import Canvas, OffGrid
from lovprim.primitives.wells import Region, draw_wells, twin_of
from lovprim.tech import sky130

NFET = sky130.DEVICES["nfet"]
PFET = sky130.DEVICES["pfet"]
OFF_RAIL = {NFET: "vss", PFET: "vdd"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    latch = Comparator().latch()
    canvas = latch.draw()
    out = tmp_path_factory.mktemp("latch")
    views.write_gds(canvas, out / f"{latch.name}.gds")
    views.write_intent(latch.intent(), out / f"{latch.name}.json")
    views.write_lef(canvas, latch.ports, out / f"{latch.name}.lef", latch.uses)
    layout = kdb.Layout()
    layout.read(str(out / f"{latch.name}.gds"))
    return latch, out, layout


def instances(latch):
    return [line.split() for line in latch.spice() if line.startswith("X")]


def merged(latch):
    """Total width of the fingers of each model, terminals and length, dummies left out."""
    devices = {}
    for _, drain, gate, source, body, model, w, l in instances(latch):
        if gate == OFF_RAIL[model]:
            continue
        key = (model, drain, gate, source, body, float(l.removeprefix("l=")))
        devices[key] = round(devices.get(key, 0) + float(w.removeprefix("w=")), 6)
    return devices


def schematic_devices(comparator):
    """The StrongARM devices that the comparator's schematic held before the latch cell."""
    c = comparator
    input_w = c.latch_fingers * c.latch_w
    devices = {
        (NFET, "xa", "ia", "common", "vss", c.latch_l): input_w,
        (NFET, "xb", "ib", "common", "vss", c.latch_l): input_w,
        (NFET, "common", "clk", "vss", "vss", 0.5): c.latch_tail_w,
        (NFET, "oa", "ob", "xa", "vss", 0.5): c.cross_nfet_w,
        (NFET, "ob", "oa", "xb", "vss", 0.5): c.cross_nfet_w,
        (PFET, "oa", "ob", "vdd", "vdd", 0.5): c.cross_pfet_w,
        (PFET, "ob", "oa", "vdd", "vdd", 0.5): c.cross_pfet_w,
    }
    for node in ("oa", "ob", "xa", "xb"):
        devices[(PFET, node, "clk", "vdd", "vdd", 0.5)] = c.reset_w
    return devices


def test_devices_match_the_comparator_schematic():
    comparator = Comparator()
    assert merged(comparator.latch()) == schematic_devices(comparator)


def test_comparator_instantiates_the_latch_cell():
    comparator = Comparator()
    latch = comparator.latch()
    lines = comparator.spice()
    assert f".subckt {latch.name} ia ib clk oa ob vdd vss" in lines
    assert f"Xlatch da db clk oa ob vdd vss {latch.name}" in lines
    assert not re.search(r"\b(m|mult|nf)=", "\n".join(latch.spice()))


def test_dummies_are_written():
    lines = instances(Comparator().latch())
    dummies = [line for line in lines if line[2] == OFF_RAIL[line[5]]]
    assert all(line[0].startswith("Xdummy") for line in dummies)
    # four at the ends of the input rows and three in each regenerative nfet row
    assert sum(line[5] == NFET for line in dummies) == 10
    # the middle one of each regenerative pfet row and each reset row's two middle
    # ones, since those at the row ends have every terminal on vdd and are left out
    assert sum(line[5] == PFET for line in dummies) == 6


def texts(layout, number, datatype):
    cell = layout.top_cell()
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp.to_p())
            for shape in cell.shapes(index).each() if shape.is_text()]


def test_every_port_is_labelled_on_its_metal(drawn):
    latch, _, layout = drawn
    cell = layout.top_cell()
    labelled = set()
    for metal, (number, datatype) in sky130.LABELS.items():
        for name, point in texts(layout, number, datatype):
            spot = kdb.Region(kdb.Box(point, point).enlarged(1, 1))
            for table in (sky130.LAYERS, sky130.PINS):
                shapes = kdb.Region(cell.begin_shapes_rec(layout.layer(*table[metal])))
                assert not (shapes & spot).is_empty(), (name, metal, table[metal])
            labelled.add(name)
    assert labelled == set(latch.ports)


def test_inner_nets_are_named_by_probe_texts_only(drawn):
    _, _, layout = drawn
    assert sky130.PROBE not in sky130.LABELS.values()
    assert sorted(name for name, _ in texts(layout, *sky130.PROBE)) == ["common", "xa", "xb"]


@pytest.mark.parametrize("arguments, message", [
    (dict(reset_w=0.8), r"reset_oa, .* finger: w = 0.4 um is under .* \(diff/tap.2\)"),
    (dict(input_l=0.495), r"input pair: l = 0.495 um .* \(poly.13\)"),
    (dict(reset_w=1.005), "the reset finger of 0.5025 um, half its device, is off the "
                          "drawing grid"),
    (dict(input_fingers=3), "3 fingers per side do not fill"),
    (dict(ring=0.255), "ring width 0.255 um is under 0.260 um"),
    (dict(kit="nokit"), "no technology named 'nokit'"),
])
def test_descriptions_that_cannot_be_drawn_fail(arguments, message):
    latch = StrongArmLatch(**arguments)
    with pytest.raises(ValueError, match=message):
        latch.check()
    with pytest.raises(ValueError, match=message):
        latch.draw()


def test_least_widths_draw():
    StrongArmLatch(reset_w=0.84, cross_nfet_w=0.84, cross_pfet_w=0.84, tail_w=0.84,
                   input_w=0.42, ring=0.26).draw()


def test_ring_off_the_grid_fails():
    with pytest.raises(OffGrid):
        StrongArmLatch(ring=0.336).check()


@pytest.mark.parametrize("field", ["input_w", "tail_w", "reset_w"])
def test_width_that_is_no_number_fails(field):
    with pytest.raises((TypeError, ValueError)):
        StrongArmLatch(**{field: "8"}).spice()


def test_geometric_check_passes_on_the_drawn_latch(drawn):
    latch, out, _ = drawn
    intent = json.loads((out / f"{latch.name}.json").read_text())
    assert intent["probes"] == ["xa", "xb", "common"]
    assert geometry.check(out / f"{latch.name}.gds", out / f"{latch.name}.json") == []


def test_lef_lists_every_port_as_a_pin(drawn):
    latch, out, _ = drawn
    text = (out / f"{latch.name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(latch.ports)
    for name, use in latch.uses.items():
        block = text.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]
        assert f"    USE {use} ;" in block


SIZES = [("input_w", 6.0), ("input_l", 2.0), ("input_fingers", 2), ("tail_w", 4.0),
         ("cross_nfet_w", 1.0), ("cross_pfet_w", 4.0), ("reset_w", 2.0), ("l", 1.0),
         ("ring", 0.5)]


@pytest.mark.parametrize("field, value", SIZES)
def test_name_follows_each_size(field, value):
    latch = StrongArmLatch()
    assert getattr(latch, field) != value
    assert dataclasses.replace(latch, **{field: value}).name != latch.name


def drawn_regions(latch):
    canvas = Canvas(latch.check(), latch.name)
    _, lower, upper = draw_wells(canvas, *latch.regions(), latch.ports, latch.ring, INNER)
    return lower, upper


def test_twin_rows_face_each_other_as_mirror_images():
    lower, upper = drawn_regions(StrongArmLatch())
    # the tail alone, then the input rows and the regenerative rows, each with its twin
    assert (len(lower.groups), len(upper.groups)) == (3, 2)
    for rails in lower.groups[1:] + upper.groups:
        middle = min(rail.cy for rail in rails) + max(rail.cy for rail in rails)
        places = {(rail.net, rail.cy) for rail in rails}
        assert len(places) == len(rails)
        assert {(twin_of(net, TWINS), middle - y) for net, y in places} == places


def test_rails_of_resets_cross_the_axis():
    _, upper = drawn_regions(StrongArmLatch())
    resets = [rail for rail in upper.groups[1] if rail.net in {"oa", "ob", "xa", "xb"}]
    assert len(resets) == 8
    assert all(min(rail.xs) < 0 < max(rail.xs) for rail in resets)


def test_met3_lines_of_twins_are_mirror_images(drawn):
    _, _, layout = drawn
    cell = layout.top_cell()
    lines = sorted((shape.bbox() for shape in
                    cell.shapes(layout.find_layer(*sky130.LAYERS["met3"])).each()),
                   key=lambda box: box.center().x)
    assert len(lines) == 5
    axis = lines[2].center().x
    for left, right in zip(lines[:2], reversed(lines[3:])):
        assert axis - left.center().x == right.center().x - axis
        assert left.height() == right.height()


def apart(device, supply):
    """Rows whose pair p, q lies about the axis in one group and left of it in the next."""
    about = MosRow(device, 1.0, 0.5, (supply, "p", "q", supply), ("q", supply, "p"),
                   ("one", "dummy", "two"))
    left = MosRow(device, 1.0, 0.5, (supply, "p", "q", supply, supply, supply),
                  ("q", "p", supply, supply, supply), ("one", "two", "dummy", "dummy", "dummy"))
    return tuple(MosRow(device, row.w, row.l, strips, gates, row.devices)
                 for row in (about, left)
                 for strips, gates in ((row.strips, row.gates),
                                       (tuple(twin_of(net, (("p", "q"),)) for net in row.strips),
                                        tuple(twin_of(net, (("p", "q"),)) for net in row.gates))))


def plain(device, supply):
    return (MosRow(device, 1.0, 0.5, (supply, "n", supply), ("n", "n"), ("one", "one")),)


@pytest.mark.parametrize("lower, upper", [
    (Region("nfet", apart("nfet", "vss"), (("p", "q"),)), Region("pfet", plain("pfet", "vdd"))),
    (Region("nfet", plain("nfet", "vss")), Region("pfet", apart("pfet", "vdd"), (("p", "q"),))),
])
def test_twins_strapped_apart_with_no_met3_line_fail(lower, upper):
    canvas = Canvas(sky130, "apart")
    with pytest.raises(ValueError, match="apart: the straps leave the rails of p, q apart"):
        draw_wells(canvas, lower, upper, ("n", "vdd", "vss"), 0.34)
