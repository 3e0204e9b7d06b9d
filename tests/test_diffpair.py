import json
import re

import klayout.db as kdb
import pytest

from lovprim.geometry import OffGrid
from lovprim.primitives import DiffPair, TapRing
from lovprim.tech import sky130

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def instance_lines(pair):
    return [line.split() for line in pair.spice() if line.startswith("X")]


def test_four_finger_pair_writes_every_finger_and_dummy():
    pair = DiffPair("nfet", 2, 1, 4)
    lines = instance_lines(pair)
    assert len(lines) == 12
    by_device = {}
    for name, drain, gate, source, body, model, w, l in lines:
        by_device.setdefault(name[:2], []).append((drain, gate, source, body))
        assert model == MODEL
        assert (w, l) == ("w=2", "l=1")
    assert {key[1] for key in by_device} == {"A", "B", "D"}
    assert sum(len(v) for k, v in by_device.items() if k[1] == "A") == 4
    assert sum(len(v) for k, v in by_device.items() if k[1] == "B") == 4
    for name, drain, gate, source, body, *_ in lines:
        if name.startswith("XA"):
            assert (drain, gate, source, body) == ("da", "ga", "s", "body")
        elif name.startswith("XB"):
            assert (drain, gate, source, body) == ("db", "gb", "s", "body")
        else:
            assert (gate, source, body) == ("body", "body", "body")
    dummy_drains = sorted(line[1] for line in lines if line[0].startswith("XD"))
    assert dummy_drains == ["da", "da", "db", "db"]


def test_spice_has_ports_and_no_multiplier():
    pair = DiffPair("nfet", 2, 1, 4)
    text = "\n".join(pair.spice())
    assert pair.spice()[0] == ".subckt diffpair_nfet_w2_l1_f4 da db ga gb s body"
    assert pair.spice()[-1] == ".ends diffpair_nfet_w2_l1_f4"
    assert not re.search(r"\b(m|mult|nf)=", text)


def test_net_of_every_strip():
    rows = DiffPair("nfet", 2, 1, 4).rows()
    assert [row.strips for row in rows] == [
        ("body", "da", "s", "db", "s", "da", "body"),
        ("body", "db", "s", "da", "s", "db", "body"),
    ]
    assert [row.gates for row in rows] == [
        ("body", "ga", "gb", "gb", "ga", "body"),
        ("body", "gb", "ga", "ga", "gb", "body"),
    ]
    single = DiffPair("nfet", 2, 1, 2).rows()
    assert len(single) == 1
    assert single[0].strips == ("body", "da", "s", "db", "s", "da", "body")


def test_cell_names_follow_the_description():
    assert DiffPair("nfet", 2, 1, 4).name == "diffpair_nfet_w2_l1_f4"
    assert DiffPair("nfet", 2, 1, 2).name == "diffpair_nfet_w2_l1_f2"
    assert DiffPair("nfet", 4, 0.5, 2).name == "diffpair_nfet_w4_l0p5_f2"
    assert DiffPair("nfet", 2, 1, 2, dummies=2).name == "diffpair_nfet_w2_l1_f2_d2"
    assert TapRing(5, 5, 0.34).name == "tapring_w5_h5_r0p34"
    assert TapRing(24, 12, 0.5).name == "tapring_w24_h12_r0p5"


@pytest.mark.parametrize("arguments, message", [
    (dict(fingers=0), "do not fill"),
    (dict(fingers=3), "do not fill"),
    (dict(fingers=6), "do not fill"),
    (dict(l=0.495), "poly.13"),
    (dict(w=0.415), "diff/tap.2"),
    (dict(dummies=0), "needs a dummy"),
    (dict(device="nokit"), "device must be one of"),
    (dict(pattern="ABAB"), "pattern"),
    (dict(ring=0.255), "ring width"),
])
def test_descriptions_that_cannot_be_drawn_fail(arguments, message):
    description = {"device": "nfet", "w": 2, "l": 1, "fingers": 2, **arguments}
    pair = DiffPair(**description)
    with pytest.raises(ValueError, match=message):
        pair.check()
    with pytest.raises(ValueError, match=message):
        pair.draw()


def test_sizes_off_the_grid_fail():
    with pytest.raises(OffGrid):
        DiffPair("nfet", 2.002, 1, 2).draw()


def test_least_sizes_draw():
    DiffPair("nfet", 2, 1, 2, ring=0.26).draw()
    DiffPair("nfet", 0.42, 0.5, 2).draw()
    DiffPair("nfet", 2, 1, 8).draw()


def test_pfet_pair_sits_in_an_nwell_ring(built):
    pair = DiffPair("pfet", 4, 0.5, 2)
    assert pair.name == "diffpair_pfet_w4_l0p5_f2"
    assert pair.uses == {"body": "POWER"}
    lines = instance_lines(pair)
    assert {line[5] for line in lines} == {"sky130_fd_pr__pfet_g5v0d10v5"}
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{pair.name}.gds"))
    cell = layout.top_cell()

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()

    well = region("nwell")
    assert well.count() == 1
    assert region("diff").inside(well).count() == region("diff").count()
    assert region("tap").inside(well).count() == region("tap").count()
    assert (region("hvi") ^ well).is_empty()
    assert region("hvntm").is_empty()
    intent = json.loads((built / "intent" / f"{pair.name}.json").read_text())
    assert intent["rings"][0]["kind"] == "nwell"


def test_intent_names_group_dummies_and_ring(built):
    intent = json.loads((built / "intent" / "diffpair_nfet_w2_l1_f4.json").read_text())
    assert intent["groups"] == [{"name": "pair", "devices": ["A", "B"]}]
    assert [row["fingers"] for row in intent["rows"]] == [
        ["dummy", "A", "B", "B", "A", "dummy"],
        ["dummy", "B", "A", "A", "B", "dummy"],
    ]
    assert [(d["row"], d["end"], d["drain"], d["gate"], d["source"])
            for d in intent["dummies"]] == [
        (0, "left", "da", "body", "body"), (0, "right", "da", "body", "body"),
        (1, "left", "db", "body", "body"), (1, "right", "db", "body", "body"),
    ]
    assert intent["rings"][0]["net"] == "body"
