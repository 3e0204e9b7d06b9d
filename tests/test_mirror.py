import json
import re

import pytest

from lovprim.primitives import Mirror
from lovprim.primitives.mirror import palindrome, spread


def centroids(mirror):
    positions = {}
    for row in mirror.rows():
        for index, name in enumerate(row.devices):
            positions.setdefault(name, []).append(index)
    return {name: sum(places) / len(places) for name, places in positions.items()}


@pytest.mark.parametrize("ratio, unit, order", [
    ("1:1", 2, ["dummy", "ref", "out", "out", "ref", "dummy"]),
    ("1:4", 2, ["dummy"] + ["out"] * 4 + ["ref"] * 2 + ["out"] * 4 + ["dummy"]),
    ("1:2", 2, ["dummy", "out", "out", "ref", "ref", "out", "out", "dummy"]),
    ("2:1", 2, ["dummy", "ref", "ref", "out", "out", "ref", "ref", "dummy"]),
])
def test_fingers_lie_about_a_common_centroid(ratio, unit, order):
    mirror = Mirror("nfet", 2, 1, ratio, unit)
    assert list(mirror.rows()[0].devices) == order
    middle = (len(order) - 1) / 2
    assert set(centroids(mirror).values()) == {middle}


def test_several_outputs():
    mirror = Mirror("nfet", 2, 1, "1:2:4", 2)
    assert mirror.ports == ("dref", "dout1", "dout2", "s", "body")
    assert mirror.name == "mirror_nfet_w2_l1_1to2to4_u2"
    counts = {}
    for name in mirror.rows()[0].devices:
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"dummy": 2, "ref": 2, "out1": 4, "out2": 8}
    middle = (len(mirror.rows()[0].devices) - 1) / 2
    assert set(centroids(mirror).values()) == {middle}


def dummy_strips(mirror):
    """Drain strips of each device beside a dummy, and all drain strips of each."""
    row = mirror.rows()[0]
    beside = {}
    for index, name in enumerate(row.devices):
        if name == "dummy":
            for strip in {index, index + 1}:
                beside.setdefault(row.strips[strip], set()).add(strip)
    return ({net: len(places) for net, places in beside.items()},
            {net: row.strips.count(net) for net in set(row.strips)})


@pytest.mark.parametrize("ratio", ["4:7:7", "1:3:3", "3:3:3", "1:1:1", "2:3:3:5"])
def test_outputs_of_equal_ratio_see_equal_dummy_strips(ratio):
    mirror = Mirror("pfet", 0.5, 2, ratio, 2)
    beside, strips = dummy_strips(mirror)
    for names in mirror.balanced():
        drains = [mirror.drain(name) for name in names]
        assert len({beside.get(drain, 0) for drain in drains}) == 1, drains
        assert len({strips[drain] for drain in drains}) == 1, drains
    middle = (len(mirror.rows()[0].devices) - 1) / 2
    assert set(centroids(mirror).values()) == {middle}


def test_comparator_load_mirror_row():
    mirror = Mirror("pfet", 0.5, 2, "4:7:7", 2)
    row = mirror.rows()[0]
    assert row.devices[:4] == ("dummy", "out1", "dummy", "out2")
    assert row.devices[-4:] == ("out2", "dummy", "out1", "dummy")
    assert row.strips[:5] == ("body", "dout1", "s", "dout2", "s")
    assert row.strips[-5:] == ("s", "dout2", "s", "dout1", "body")
    assert dummy_strips(mirror)[0] == {"body": 2, "dout1": 2, "dout2": 2, "s": 2}
    assert mirror.balanced() == [["out1", "out2"]]
    assert Mirror("nfet", 2, 1, "1:4:1", 2).balanced() == []


def test_an_output_of_unique_ratio_keeps_the_middle():
    row = Mirror("nfet", 2, 1, "1:4:1", 2).rows()[0]
    assert row.devices[:2] == ("dummy", "ref")
    assert row.strips[:2] == ("body", "dref")


def test_strips_share_drains_and_dummies_take_their_neighbour():
    row = Mirror("nfet", 2, 1, "1:1", 2).rows()[0]
    assert row.strips == ("body", "dref", "s", "dout", "s", "dref", "body")
    assert set(row.gates) == {"body", "dref"}
    row = Mirror("nfet", 2, 1, "1:4", 2).rows()[0]
    assert row.strips[:4] == ("body", "s", "dout", "s")
    assert row.strips.count("dref") == 1


def test_spice_writes_every_finger_without_multiplier():
    mirror = Mirror("nfet", 2, 1, "1:4", 2)
    lines = mirror.spice()
    assert lines[0] == ".subckt mirror_nfet_w2_l1_1to4_u2 dref dout s body"
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == 12
    nets = {}
    for name, drain, gate, source, body, *_ in instances:
        nets.setdefault(name.split("_")[0], set()).add((drain, gate, source, body))
    assert nets == {"Xref": {("dref", "dref", "s", "body")},
                    "Xout": {("dout", "dref", "s", "body")},
                    "Xdummy": {("s", "body", "body", "body")}}
    assert not re.search(r"\b(m|mult|nf)=", "\n".join(lines))


def test_intent_names_one_matched_group(built):
    intent = json.loads((built / "intent" / "mirror_nfet_w2_l1_1to4_u2.json").read_text())
    assert intent["groups"] == [{"name": "mirror", "devices": ["ref", "out"]}]
    assert intent["devices"]["ref"]["fingers"] == 2
    assert intent["devices"]["out"]["fingers"] == 8
    assert [(d["end"], d["drain"], d["gate"], d["source"]) for d in intent["dummies"]] == [
        ("left", "s", "body", "body"), ("right", "s", "body", "body")]
    pfet = json.loads((built / "intent" / "mirror_pfet_w2_l1_1to2_u2.json").read_text())
    assert pfet["rings"][0]["kind"] == "nwell"


@pytest.mark.parametrize("ratio, unit, message", [
    ("1:1", 1, "odd number of fingers"),
    ("1:3", 1, "odd number of fingers"),
    ("1", 2, "at least one output"),
    ("1:x", 2, "whole numbers"),
    ("1:0", 2, "whole numbers"),
    ("1:-4", 2, "whole numbers"),
])
def test_ratios_that_cannot_be_placed_fail(ratio, unit, message):
    with pytest.raises(ValueError, match=message):
        Mirror("nfet", 2, 1, ratio, unit).check()


@pytest.mark.parametrize("arguments, message", [
    (dict(dummies=0), "needs a dummy"),
    (dict(unit_fingers=0), "at least one finger"),
    (dict(l=0.495), "poly.13"),
    (dict(ring=0.255), "ring width"),
    (dict(device="nokit"), "device must be one of"),
])
def test_descriptions_that_cannot_be_drawn_fail(arguments, message):
    description = {"device": "nfet", "w": 2, "l": 1, "ratio": "1:4", **arguments}
    with pytest.raises(ValueError, match=message):
        Mirror(**description).check()


def test_spread_and_palindrome():
    assert spread({"a": 2, "b": 1}) == ["a", "b", "a"]
    assert spread({"b": 1, "a": 2}) == ["a", "b", "a"]
    assert palindrome({"a": 1, "b": 2}) == ["b", "a", "b"]
    assert palindrome({"b": 2, "a": 1}) == ["b", "a", "b"]
    assert palindrome({"a": 1, "b": 1}) is None


@pytest.mark.parametrize("ratio", ["4:7:7", "1:2:2"])
def test_reference_rail_lies_between_outputs_of_equal_ratio(ratio):
    canvas = Mirror("pfet", 0.5, 2, ratio, 2).draw()
    rails = {}
    for port in canvas.ports:
        if port.layer == "met2" and port.name in ("dref", "dout1", "dout2"):
            rails.setdefault(port.name, []).append(port.box.cy)
    reference = [y for y in rails["dref"] if min(rails["dout1"]) < y < max(rails["dout2"])
                 or max(rails["dout2"]) < y < min(rails["dout1"])]
    assert len(reference) == 1
    assert abs(rails["dout1"][0] - reference[0]) == abs(rails["dout2"][0] - reference[0])


def test_outputs_of_unequal_ratio_keep_the_reference_rail_next_to_the_source():
    canvas = Mirror("nfet", 2, 1, "1:4:1", 2).draw()
    strips = [name for _, name in sorted((port.box.cy, port.name) for port in canvas.ports
                                         if port.layer == "met2")][:5]
    assert strips == ["body", "dout2", "dout1", "dref", "s"]
