import json
import re
import shutil

import klayout.db as kdb
import pytest

from lovprim.primitives import Switch
from lovprim.tech import sky130
from conftest import write_combined_models
from test_benches import STANDINS, figure

CELL = "switch_nfet_w1_l0p5"
HOLD_FARAD = 100e-15
EPSILON_OXIDE = 3.9 * 8.854e-12
# toxe of sky130_fd_pr__nfet_g5v0d10v5 in the kit's continuous models
OXIDE_METRE = 1.16e-8

def instances(switch):
    return [line.split() for line in switch.spice() if line.startswith("X")]


def test_dummies_are_half_wide_and_shorted_to_their_side():
    switch = Switch("nfet", 1, 0.5)
    assert switch.spice()[0] == ".subckt switch_nfet_w1_l0p5 a b g gd body"
    assert instances(switch) == [
        ["Xdummy1", "a", "gd", "a", "body", "sky130_fd_pr__nfet_g5v0d10v5", "w=0.5", "l=0.5"],
        ["Xswitch1", "a", "g", "b", "body", "sky130_fd_pr__nfet_g5v0d10v5", "w=1", "l=0.5"],
        ["Xdummy2", "b", "gd", "b", "body", "sky130_fd_pr__nfet_g5v0d10v5", "w=0.5", "l=0.5"],
    ]
    assert not re.search(r"\b(m|mult|nf)=", "\n".join(switch.spice()))


def test_switch_without_dummies_has_no_gd():
    switch = Switch("nfet", 1, 0.5, dummies=0)
    assert switch.name == "switch_nfet_w1_l0p5_d0"
    assert switch.ports == ("a", "b", "g", "body")
    assert [line[0] for line in instances(switch)] == ["Xswitch1"]
    switch.draw()


@pytest.mark.parametrize("arguments, message", [
    (dict(w=0.835), "diff/tap.2"),
    (dict(w=1.005), "not on the 0.005 um grid"),
    (dict(l=0.495), "poly.13"),
    (dict(dummies=2), "dummies must be 1"),
    (dict(ring=0.255), "ring width"),
    (dict(device="nokit"), "device must be one of"),
])
def test_descriptions_that_cannot_be_drawn_fail(arguments, message):
    description = {"device": "nfet", "w": 1, "l": 0.5, **arguments}
    with pytest.raises(ValueError, match=message):
        Switch(**description).check()


def test_least_width_draws():
    Switch("nfet", 0.84, 0.5).draw()


def test_pfet_switch_sits_in_an_nwell_ring(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "switch_pfet_w2_l0p5.gds"))
    cell = layout.top_cell()

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()

    well = region("nwell")
    assert well.count() == 1
    assert (region("diff") - well).is_empty()
    assert region("diff").count() == 3
    assert region("hvntm").is_empty()
    intent = json.loads((built / "intent" / "switch_pfet_w2_l0p5.json").read_text())
    assert intent["rings"][0]["kind"] == "nwell"
    assert [(d["side"], d["w"]) for d in intent["dummies"]] == [("a", 1.0), ("b", 1.0)]


def test_diffusions_keep_their_spacing_and_share_one_implant(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "switch_nfet_w4_l0p5.gds"))
    cell = layout.top_cell()
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"]))).merged()
    boxes = sorted((polygon.bbox() for polygon in diff.each()), key=lambda box: box.left)
    assert [box.height() for box in boxes] == [2000, 4000, 2000]
    assert len({box.top for box in boxes}) == 1
    gaps = [right.left - left.right for left, right in zip(boxes, boxes[1:])]
    assert gaps == [300, 300]
    implant = kdb.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS["nsdm"]))).merged()
    assert implant.count() == 1


@pytest.fixture
def combined_models(tmp_path, built):
    write_combined_models(tmp_path)
    shutil.copy(built / "spice" / f"{CELL}.spice", tmp_path)
    return tmp_path


def held_off_step(folder, gate_high):
    text = (STANDINS / "switch_channel.sp").read_text()
    assert text.count("pulse(gate_high ") == 1
    deck = folder / f"channel_{gate_high:.3f}.sp"
    deck.write_text(text.replace("pulse(gate_high ", f"pulse({gate_high:.4f} "))
    return figure(deck, folder, "held_off_step_mv")


def test_channel_charge_step_against_half_the_channel_charge(combined_models):
    """The step of a gate edge that starts at Vin + Vth carries the overlap
    feedthrough alone; the difference to the full edge is the channel's share."""
    threshold = figure(STANDINS / "switch_threshold.sp", combined_models, "vth")
    overdrive = 3.3 - 1.2 - threshold
    channel = 1e-6 * 0.5e-6 * EPSILON_OXIDE / OXIDE_METRE * overdrive
    hand_mv = -1000 * channel / 2 / HOLD_FARAD
    full = held_off_step(combined_models, 3.3)
    feedthrough = held_off_step(combined_models, 1.2 + threshold)
    assert full < feedthrough < 0
    assert full - feedthrough == pytest.approx(hand_mv, rel=0.25)
