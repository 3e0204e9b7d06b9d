import shutil

import pytest

from conftest import write_combined_models
from lovprim.devices import MimUnit
from lovprim.primitives import CapArray
from lovprim.primitives.caparray import arrange, centroid_errors, worst
from lovprim.tech import sky130
from test_benches import BENCHES, TROUBLE, simulate


BENCH_CELL = "caparray_w10_h10_1to1to2to4"
# sw_cap_mim_ca and sw_cap_mim_dw in the kit's nominal capacitor parameters
MIM_FARAD_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15
# camimc, cpmimc and m3_dw of the kit's typical ngspice r+c parameters
AREA_FARAD_PER_UM2 = 2.00e-15
PERIMETER_FARAD_PER_UM = 0.19e-15
METAL3_GROWTH_UM = -0.025


def instances(array):
    return [line.split() for line in array.spice() if line.startswith("X")]


def labels(canvas):
    """Each label's text with the layer and point it sits on."""
    found = []
    for layer in sky130.LABELS:
        for shape in canvas.cell.shapes(canvas.layer(layer, "label")).each():
            found.append((shape.text.string, layer, shape.text.x, shape.text.y))
    return found


def test_cell_names_follow_the_description():
    assert CapArray(6, 6, "4:4").name == "caparray_w6_h6_4to4"
    assert CapArray(10, 10, "1:1:2:4").name == "caparray_w10_h10_1to1to2to4"
    assert CapArray(6, 6, "4:4", dummy_ring=2).name == "caparray_w6_h6_4to4_d2"
    assert CapArray(6, 6, "4:4", shared_plate=True).name == "caparray_w6_h6_4to4_shared"
    assert CapArray(2.5, 6, "1:2", 2, True).name == "caparray_w2p5_h6_1to2_d2_shared"


@pytest.mark.parametrize("arguments, message", [
    (dict(groups="4"), "two or more whole numbers"),
    (dict(groups="4:0"), "two or more whole numbers"),
    (dict(groups="a:b"), "two or more whole numbers"),
    (dict(groups="4::4"), "two or more whole numbers"),
    (dict(dummy_ring=0), "at least one ring"),
    (dict(dummy_ring=1.5), "whole number"),
    (dict(dummy_ring=True), "whole number"),
    (dict(shared_plate=1), "true or false"),
    (dict(shared_plate="yes"), "true or false"),
    (dict(unit_width=0.995), r"w = 0.995 um .*capm\.1"),
    (dict(unit_height=0.995), r"l = 0.995 um .*capm\.1"),
    (dict(unit_width=40.005, unit_height=40.005), r"capm\.6"),
    (dict(kit="nokit"), "no technology named 'nokit'"),
])
def test_descriptions_that_cannot_be_drawn_fail(arguments, message):
    description = {"unit_width": 6, "unit_height": 6, "groups": "4:4", **arguments}
    with pytest.raises(ValueError, match=message):
        CapArray(**description).check()


# capm.6 flags only a plate over 40 um both ways, so one long side is fine
@pytest.mark.parametrize("w, l", [(1, 1), (1, 6), (40, 40), (40.005, 40), (6, 40.005)])
def test_unit_sizes_at_the_rule_limits_pass(w, l):
    MimUnit(w, l).check(sky130)
    CapArray(w, l, "4:4").check()


def test_least_unit_draws():
    CapArray(1, 1, "4:4").draw()


def test_unit_line_puts_the_top_plate_first_in_micrometres():
    line = MimUnit(2.5, 4).spice(sky130, "C1", "top", "bot")
    assert line == "XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=2.5 l=4"


def test_ports_of_separate_and_shared_plates():
    assert CapArray(6, 6, "4:4").ports == ("top1", "bot1", "top2", "bot2", "dummy", "sub")
    shared = CapArray(6, 6, "4:4", shared_plate=True)
    assert shared.ports == ("top1", "top2", "bot", "sub")
    assert shared.spice()[0] == ".subckt caparray_w6_h6_4to4_shared top1 top2 bot sub"
    assert {tuple(line[1:3]) for line in instances(shared) if line[0].startswith("XD")} == {
        ("bot", "bot")}


@pytest.mark.parametrize("w, l, groups", [(6, 6, "4:4"), (10, 10, "1:1:2:4"), (2.5, 4, "1:2")])
def test_spice_writes_every_unit_without_multiplier(w, l, groups):
    array = CapArray(w, l, groups)
    lines = array.spice()
    assert lines[0] == f".subckt {array.name} {' '.join(array.ports)}"
    assert lines[-1] == f".ends {array.name}"
    assert " m=" not in "\n".join(lines)
    units = instances(array)
    assert {tuple(line[3:]) for line in units} == {(sky130.MIM, f"w={w:g}", f"l={l:g}")}
    nets = [tuple(line[1:3]) for line in units]
    for group, count in enumerate(array.counts(), 1):
        assert nets.count((f"top{group}", f"bot{group}")) == count
    assert nets.count(("dummy", "dummy")) == len(array.positions(None))
    assert len(units) == sum(array.counts()) + len(array.positions(None))


@pytest.mark.parametrize("groups", ["4:4", "1:1:2:4"])
def test_plan_has_a_full_ring_of_dummies(groups):
    array = CapArray(6, 6, groups)
    grid = array.plan().grid
    assert set(grid[0]) == set(grid[-1]) == {None}
    assert {row[0] for row in grid} == {row[-1] for row in grid} == {None}
    units = [label for row in grid for label in row]
    assert [units.count(group) for group in range(len(array.counts()))] == array.counts()


def test_two_rings_of_dummies():
    grid = CapArray(6, 6, "4:4", dummy_ring=2).plan().grid
    assert {label for row in grid[:2] + grid[-2:] for label in row} == {None}
    assert {label for row in grid for label in row[:2] + row[-2:]} == {None}


def test_equal_groups_share_the_centre():
    assert worst(CapArray(6, 6, "4:4").plan().errors)[1] == 0


def test_single_units_sit_opposite_about_the_centre():
    array = CapArray(10, 10, "1:1:2:4")
    assert array.offset(2) == array.offset(3) == (0, 0)
    first, second = array.offset(0), array.offset(1)
    assert first == tuple(-value for value in second)
    assert all(value != 0 for value in first)


def test_worst_does_not_depend_on_the_order_of_the_errors():
    assert worst({0: 1.5, 1: 2.5}) == worst({1: 2.5, 0: 1.5}) == (1, 2.5)
    assert worst({1: 2.0, 0: 2.0}) == (0, 2.0)


def test_arrange_refuses_counts_that_do_not_fit():
    with pytest.raises(ValueError, match="do not fit on 2 by 3"):
        arrange([4, 4], 2, 3, 1000, 1000)


def test_single_unit_takes_the_centre():
    grid = arrange([1, 8], 3, 3, 1000, 1000)
    assert grid[1][1] == 0
    assert [label for row in grid for label in row].count(1) == 8
    assert centroid_errors(grid, 1000, 1000) == {0: 0, 1: 0}


@pytest.mark.parametrize("array", [CapArray(6, 6, "4:4"), CapArray(10, 10, "1:1:2:4"),
                                   CapArray(6, 6, "4:4", shared_plate=True)])
def test_drawing_has_every_unit_and_a_label_on_each_port(array):
    canvas = array.draw()
    plan = array.plan()
    assert canvas.region("capm").count() == plan.rows * plan.columns
    found = labels(canvas)
    assert sorted(name for name, *_ in found) == sorted(array.ports)
    for name, layer, x, y in found:
        pins = [port.box for port in canvas.ports if port.name == name and port.layer == layer]
        assert any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 for box in pins), name


def test_intent_describes_groups_dummies_and_ring():
    array = CapArray(10, 10, "1:1:2:4")
    intent = array.intent()
    assert [group["units"] for group in intent["groups"]] == [1, 1, 2, 4]
    for index, group in enumerate(intent["groups"]):
        assert (group["top"], group["bottom"]) == (f"top{index + 1}", f"bot{index + 1}")
        assert len(group["positions"]) == group["units"]
        assert group["offset_um"] == pytest.approx([value / 1000 for value in array.offset(index)])
    assert len(intent["dummies"]) == len(array.positions(None)) == 16
    assert [(ring["kind"], ring["net"]) for ring in intent["rings"]] == [("tap", "sub")]


def test_plan_refuses_a_flag_for_the_ring_after_a_valid_array_was_planned():
    CapArray(6, 6, "4:4").plan()
    with pytest.raises(ValueError, match="whole number"):
        CapArray(6, 6, "4:4", dummy_ring=True).plan()


def test_bench_charge_against_the_plate_area_and_perimeter(tmp_path, built):
    """The combined models make a unit Ca (w + dw) (l + dw), with no perimeter term.

    The kit's separate MIM model adds a perimeter term and shrinks the plate
    instead, and lands within 0.3% of it for a 10 um unit.
    """
    write_combined_models(tmp_path)
    shutil.copy(built / "spice" / f"{BENCH_CELL}.spice", tmp_path)
    bench = (BENCHES / "caparray.sp").read_text().splitlines()
    deck = tmp_path / "caparray.sp"
    deck.write_text("\n".join([bench[0], ".include models.spice",
                               f".include {BENCH_CELL}.spice", *bench[1:]]) + "\n")
    code, log, figures = simulate(deck, tmp_path)
    assert code == 0 and not TROUBLE.search(log), log
    unit_ff = 1e15 * MIM_FARAD_PER_UM2 * (10 + MIM_GROWTH_UM) ** 2
    measured = [figures[name][0] for name in ("c1_ff", "c2_ff", "c3_ff", "c4_ff")]
    assert measured == pytest.approx([unit_ff, unit_ff, 2 * unit_ff, 4 * unit_ff], rel=0.01)

    side = 10 + METAL3_GROWTH_UM
    hand_ff = 1e15 * (AREA_FARAD_PER_UM2 * side ** 2 + PERIMETER_FARAD_PER_UM * 4 * side)
    assert measured[0] == pytest.approx(hand_ff, rel=0.02)
