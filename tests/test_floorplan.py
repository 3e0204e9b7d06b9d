from collections import Counter
from dataclasses import replace

import klayout.db as kdb
import pytest

from lovprim.comparator import floorplan, sizing
from lovprim.comparator.__main__ import main
from lovprim.comparator.schematic import Comparator


@pytest.fixture(scope="module")
def plan():
    return floorplan.plan(sizing.size()[0])


def placement(plan, name):
    (found,) = [one for one in plan.placements if one.instance == name]
    return found


def moved(plan, name, dx=0, dy=0):
    return replace(plan, placements=tuple(
        replace(one, trans=kdb.Trans(dx, dy) * one.trans) if one.instance == name else one
        for one in plan.placements))


def moved_to(plan, name, x0, y0):
    box = placement(plan, name).outline
    return moved(plan, name, x0 - box.x0, y0 - box.y0)


def reordered(plan):
    return replace(plan, placements=plan.placements[::-1])


def netlist_instances(lines):
    start = lines.index(next(line for line in lines if line.startswith(".subckt comparator ")))
    end = lines.index(".ends comparator")
    return [(line.split()[0], line.split()[-1]) for line in lines[start + 1:end]
            if line.startswith("X")]


def test_sized_floorplan_passes_under_the_area_limit(plan):
    assert floorplan.check(plan) == []
    assert floorplan.summary(plan)["area_um2"] < 30000


def test_every_instance_placed_once_as_its_own_cell():
    comparator = Comparator()
    expected = netlist_instances(comparator.spice())
    plan = floorplan.plan(comparator)
    assert floorplan.check(plan) == []
    assert len(expected) == 16
    assert Counter((one.instance, one.cell) for one in plan.placements) == Counter(expected)
    assert max(Counter(one.instance for one in plan.placements).values()) == 1


def test_built_floorplan_holds_one_instance_of_each_placement(plan):
    _, canvas = floorplan.build(sizing.size()[0], plan)
    instances = Counter((canvas.layout.cell(one.cell_index).name, str(one.trans))
                        for one in canvas.cell.each_inst())
    assert instances == Counter((one.cell, str(one.trans)) for one in plan.placements)


@pytest.mark.parametrize("a, b", floorplan.TWINS)
def test_twin_is_its_partner_reflected_about_the_axis(plan, a, b):
    assert plan.axis == 0
    first, second = placement(plan, a), placement(plan, b)
    assert second.trans == kdb.Trans(kdb.Trans.M90, 0, 0) * first.trans
    assert first.outline.x1 < plan.axis < second.outline.x0


@pytest.mark.parametrize("a, b", floorplan.TWINS)
@pytest.mark.parametrize("order", [lambda plan: plan, reordered], ids=["forward", "reversed"])
# A sideways step moves the twin away from its neighbours, so that only the mirror
# fails. The clamps and the neutralisers sit a channel from a cell above, so an
# upward step also closes that channel.
@pytest.mark.parametrize("twin, dx, dy", [(1, 1, 0), (0, -1, 0), (1, 0, 1), (0, 0, 1)])
def test_twin_one_grid_step_off_fails_in_either_order(plan, a, b, order, twin, dx, dy):
    assert floorplan.check(order(plan)) == []
    name = (a, b)[twin]
    problems = floorplan.check(order(moved(plan, name, dx * plan.grid, dy * plan.grid)))
    mirror = [problem for problem in problems if a in problem and b in problem]
    assert len(mirror) == 2
    others = [problem for problem in problems if problem not in mirror]
    assert all("channel" in problem for problem in others)
    assert len(others) == (1 if dy and name not in ("Xautozeroa", "Xautozerob") else 0)


@pytest.mark.parametrize("order", [lambda plan: plan, reordered], ids=["forward", "reversed"])
def test_twin_placed_unmirrored_fails(plan, order):
    b = placement(plan, "Xautozerob")
    plan = replace(plan, placements=tuple(
        replace(one, trans=kdb.Trans(b.outline.x0, b.outline.y0)) if one is b else one
        for one in plan.placements))
    assert placement(plan, "Xautozerob").outline == b.outline
    problems = floorplan.check(order(plan))
    assert problems == [
        "Xautozerob is placed r0, not Xautozeroa's orientation mirrored, m90",
        "Xautozeroa is placed r0, not Xautozerob's orientation mirrored, m90"]


def test_twins_on_the_wrong_sides_fail(plan):
    a, b = placement(plan, "Xclampa"), placement(plan, "Xclampb")
    swapped = replace(plan, placements=tuple(
        replace(one, trans={a: b, b: a}[one].trans) if one in (a, b) else one
        for one in plan.placements))
    assert floorplan.check(swapped) == ["Xclampa of side A is not left of the axis"]


def test_overlapping_cells_fail(plan):
    pair = placement(plan, "Xpair").outline
    problems = floorplan.check(moved_to(plan, "Xautozeroa", pair.x0, pair.y0))
    assert "Xpair and Xautozeroa overlap" in problems


def test_channel_one_grid_step_short_fails_and_exact_passes(plan):
    output = placement(plan, "Xoutput").outline
    width = placement(plan, "Xphases").outline.width
    exact = moved_to(plan, "Xphases", output.x0 - plan.channel - width, output.y0)
    assert floorplan.check(exact) == []
    short = moved_to(plan, "Xphases", output.x0 - plan.channel - width + plan.grid, output.y0)
    assert floorplan.check(short) == [
        "Xoutput and Xphases are 7.495 um apart, less than the 7.500 um channel"]


@pytest.mark.parametrize("corner, passes", [(5300, False), (5305, True)])
def test_channel_between_corners_is_the_straight_distance(plan, corner, passes):
    output = placement(plan, "Xoutput").outline
    phases = placement(plan, "Xphases").outline
    diagonal = moved_to(plan, "Xphases", output.x0 - corner - phases.width,
                        output.y0 - corner - phases.height)
    assert (floorplan.check(diagonal) == []) == passes


def test_channel_is_twelve_met3_tracks_and_a_space(plan):
    assert plan.channel == 12 * (300 + 300) + 300


@pytest.mark.parametrize("steps", [1, -1])
def test_on_axis_cell_one_grid_step_off_fails(plan, steps):
    problems = floorplan.check(moved(plan, "Xdiodes", steps * plan.grid))
    assert len(problems) == 1 and problems[0].startswith("Xdiodes is off the axis")


@pytest.mark.parametrize("logic", ["Xphases", "Xpulse"])
def test_logic_nearer_the_gates_than_the_quiet_distance_fails(plan, logic):
    switch = placement(plan, "Xautozeroa").outline
    width = placement(plan, logic).outline.width
    at = moved_to(plan, logic, switch.x0 - plan.quiet - width, switch.y0)
    assert floorplan.check(at) == []
    near = moved_to(plan, logic, switch.x0 - plan.quiet - width + plan.grid, switch.y0)
    assert floorplan.check(near) == [f"{logic} is 19.995 um from Xautozeroa, nearer than "
                                     "20.000 um"]


def test_missing_extra_and_repeated_instances_fail(plan):
    missing = replace(plan, placements=tuple(one for one in plan.placements
                                             if one.instance != "Xequaliser"))
    assert floorplan.check(missing) == ["Xequaliser is not placed"]
    twice = replace(plan, placements=(*plan.placements, placement(plan, "Xphases")))
    assert "Xphases is placed 2 times" in floorplan.check(twice)
    extra = replace(plan, placements=(*plan.placements,
                                      replace(placement(plan, "Xphases"), instance="Xspare")))
    assert "Xspare is placed but is no instance of the netlist" in floorplan.check(extra)


def test_empty_netlist_or_floorplan_fails(plan):
    assert "the netlist holds no instance of the comparator" in floorplan.check(
        replace(plan, netlist=(), floating=(), clocked=()))
    assert "the floorplan places no cell" in floorplan.check(replace(plan, placements=()))


def test_builder_refuses_a_failing_floorplan(plan):
    with pytest.raises(ValueError, match="fails its check: Xdiodes is off the axis"):
        floorplan.build(sizing.size()[0], moved(plan, "Xdiodes", plan.grid))


def test_area_at_the_limit_fails(plan):
    area = floorplan.summary(plan)["area_um2"]
    assert floorplan.check(replace(plan, area_limit_um2=area + 0.001)) == []
    assert floorplan.check(replace(plan, area_limit_um2=area)) == [
        f"the outline's {area:.1f} um2 is not under the {area:g} um2 limit"]


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"area\"\n", "not toml [",
                                  "[[spec]]\nname = \"area\"\nmax = \"large\"\n"])
def test_garbled_or_missing_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text:
        path.write_text(text)
    with pytest.raises(ValueError, match="limit"):
        floorplan.area_limit(path)


def test_area_and_channel_share_against_the_outlines(plan):
    boxes = {one.instance: one.outline for one in plan.placements}
    stack = ["Xcapacitors", "Xpair", "Xbias", "Xdiodes", "Xsources", "Xequaliser",
             "Xneutralisera", "Xlatch"]
    height = sum(boxes[name].height for name in stack) + 7 * plan.channel
    width = boxes["Xsources"].width
    cells = sum(box.width * box.height for box in boxes.values())
    figures = floorplan.summary(plan)
    assert (figures["width_um"], figures["height_um"]) == pytest.approx(
        (width / 1000, height / 1000), abs=1e-9)
    assert figures["area_um2"] == pytest.approx(width * height / 1e6, rel=1e-12)
    assert figures["channel_share"] == pytest.approx(1 - cells / (width * height), rel=1e-12)


def test_command_writes_the_floorplan_and_its_picture(tmp_path, capsys):
    picture = tmp_path / "floorplan.png"
    assert main(["floorplan", "--out", str(tmp_path), "--picture", str(picture)]) == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "comparator_floorplan.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["comparator_floorplan"]
    top = layout.top_cells()[0].bbox()
    assert (f"outline {top.width() / 1000:.3f} um by {top.height() / 1000:.3f} um"
            in capsys.readouterr().out)
