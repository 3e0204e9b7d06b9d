import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from lovprim import views
from lovprim.check import lef, parasitics
from lovprim.comparator import layout, sizing
from lovprim.comparator.schematic import PORTS
from lovprim.geometry import Canvas

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    comparator = sizing.size()[0]
    plan, router, canvas = layout.build(comparator)
    folder = tmp_path_factory.mktemp("layout")
    views.write_gds(canvas, folder / "comparator.gds")
    views.write_lef(canvas, PORTS, folder / "comparator.lef", layout.USES, cover=True)
    return plan, router, canvas, folder


def routes(router, net):
    return [route for route in router.routes if route.net == net]


def relabelled(source, target, drop=None, add=None):
    shutil.copy(source, target)
    gds = kdb.Layout()
    gds.read(str(target))
    top = gds.cell(layout.NAME)
    label = gds.find_layer(70, 5)
    for shape in list(top.shapes(label).each()):
        if shape.is_text() and shape.text_string == drop:
            top.shapes(label).erase(shape)
    if add:
        top.shapes(label).insert(kdb.Text(add, kdb.Trans(1000, 1000)))
    gds.write(str(target))
    return target


def test_pins_are_the_subcircuit_ports(built):
    assert layout.pin_problems(built[3] / "comparator.gds", PORTS, "sky130") == []


def test_missing_pin_fails(built, tmp_path):
    gds = relabelled(built[3] / "comparator.gds", tmp_path / "missing.gds", drop="inp")
    assert layout.pin_problems(gds, PORTS, "sky130") == ["port inp has no label in comparator"]


def test_extra_pin_fails(built, tmp_path):
    gds = relabelled(built[3] / "comparator.gds", tmp_path / "extra.gds", add="spare")
    assert layout.pin_problems(gds, PORTS, "sky130") == [
        "label spare in comparator is no port of the subcircuit"]


def test_garbled_or_missing_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    for path, message in ((garbled, "cannot read"), (tmp_path / "absent.gds", "no such")):
        with pytest.raises(ValueError, match=message):
            layout.pin_problems(path, PORTS, "sky130")


def test_layout_of_another_top_cell_fails(built):
    with pytest.raises(ValueError, match="no cell comparator_core"):
        layout.pin_problems(built[3] / "comparator.gds", PORTS, "sky130",
                            name="comparator_core")


def test_committed_lef_is_the_built_one(built):
    committed = (ROOT / "lef" / "comparator.lef").read_text()
    assert (built[3] / "comparator.lef").read_text() == committed


def test_lef_covers_the_outline_on_every_layer():
    results = lef.check(ROOT / "lef" / "comparator.lef", None, "sky130")
    assert [result.layer for result in results] == ["met1", "met2", "met3", "met4", "met5"]
    assert [result.example for result in results] == [None] * 5


def test_lef_outline_is_the_floorplan_outline(built):
    plan, _, canvas, _ = built
    outline = layout.floorplans.outline(plan)
    size = f"SIZE {outline.width / 1000:.3f} BY {outline.height / 1000:.3f} ;"
    assert size in (ROOT / "lef" / "comparator.lef").read_text()
    assert (canvas.bbox().width, canvas.bbox().height) == (outline.width, outline.height)


@pytest.mark.parametrize("a, b", [("ga", "gb"), ("inp", "inn")])
def test_matched_nets_are_mirror_images(built, a, b):
    router = built[1]
    (first,), (second,) = routes(router, a), routes(router, b)
    assert first.unmirrored == second.unmirrored == []
    assert {router.flip(node) for node in first.nodes} == second.nodes
    assert {(router.flip(one), router.flip(two)) for one, two in first.edges} == second.edges


def test_drains_are_mirrored_but_for_the_diodes_drains(built):
    router = built[1]
    (first,), (second,) = routes(router, "da"), routes(router, "db")
    assert first.unmirrored == second.unmirrored == [2]
    mirrored = {router.flip(node) for node in first.nodes} & second.nodes
    assert len(mirrored) > 0.8 * len(second.nodes)


def test_clocked_nets_stay_off_the_capacitors_and_the_pair(built):
    plan, router, _, _ = built
    boxes = [one.outline for one in plan.placements if one.instance in layout.SHIELDED]
    for net in layout.CLOCKED:
        for route in routes(router, net):
            for _, i, j in route.nodes:
                x, y = router.position(i, j)
                assert not any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1
                               for box in boxes), (net, x, y)


def test_loud_nets_keep_the_quiet_distance_from_the_floating_gates(built):
    plan, router, _, _ = built
    boxes = [one.outline for one in plan.placements if one.instance in plan.floating]
    for net in layout.LOUD:
        for route in routes(router, net):
            for _, i, j in route.nodes:
                x, y = router.position(i, j)
                for box in boxes:
                    dx = max(box.x0 - x, 0, x - box.x1)
                    dy = max(box.y0 - y, 0, y - box.y1)
                    assert dx * dx + dy * dy >= plan.quiet ** 2, (net, x, y)


BALANCED = [("ga", "gb"), ("da", "db"), ("xlatch_xa", "xlatch_xb")]
SWITCHING = ("clk", "equalise", "equaliseb", "az", "azb")


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    """The comparator as the sign-off command extracts it, from a copy of the project's views."""
    _, _, canvas, folder = built
    root = tmp_path_factory.mktemp("project")
    for name in ("comparator.toml", "comparator.limits.toml"):
        (root / "signoff").mkdir(exist_ok=True)
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    views.write_gds(canvas, root / "build" / "gds" / "comparator.gds")
    views.write_spice(sizing.size()[0].spice(), root / "build" / "spice" / "comparator.spice")
    (root / "lef").mkdir()
    shutil.copy(folder / "comparator.lef", root / "lef" / "comparator.lef")
    result = subprocess.run(["signoff", "extract", "signoff/comparator.toml", "comparator"],
                            cwd=root, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return root / "build" / "extracted" / "comparator.spice"


@pytest.mark.parametrize("a, b", BALANCED)
def test_matched_nets_carry_equal_capacitance(extracted, a, b):
    (balance,) = parasitics.measure(extracted, [(a, b)])
    print(f"{a} {balance.first_farads / parasitics.FEMTO:.2f} fF, "
          f"{b} {balance.second_farads / parasitics.FEMTO:.2f} fF, "
          f"{100 * balance.difference:.2f}%")
    assert parasitics.problems([balance], parasitics.LIMIT) == []


@pytest.mark.xfail(strict=True, reason="ob's trim is set by the offset without mismatch and "
                   "leaves ob 0.80 fF heavier than oa, 2.41% apart")
def test_latch_outputs_carry_equal_capacitance(extracted):
    (balance,) = parasitics.measure(extracted, [("oa", "ob")])
    assert parasitics.problems([balance], parasitics.LIMIT) == []


@pytest.mark.parametrize("a, b", [
    ("ga", "gb"),
    pytest.param("da", "db", marks=pytest.mark.xfail(
        strict=True, reason="equalise meets db through 0.77 fF and da through 0.26 fF, where "
        "the route to the pulse cell passes the latch's input pins, and az meets da through "
        "0.56 fF and db through 0.34 fF")),
])
def test_gates_and_outputs_meet_each_switching_net_alike(extracted, a, b):
    couplings = parasitics.measure_couplings(extracted, [(a, b)], SWITCHING)
    for coupling in couplings:
        print(f"{coupling.aggressor}: {a} {coupling.first_farads / parasitics.FEMTO:.3f} fF, "
              f"{b} {coupling.second_farads / parasitics.FEMTO:.3f} fF")
    assert parasitics.coupling_problems(couplings) == []


@pytest.mark.xfail(strict=True, reason="the capacitor array's bottom plates differ by 8.8% "
                   "as the array is extracted alone")
def test_inputs_carry_equal_capacitance(extracted):
    (balance,) = parasitics.measure(extracted, [("inp", "inn")])
    assert parasitics.problems([balance], parasitics.LIMIT) == []


def net_metal(router, tech):
    metal = {}
    for route in router.routes:
        canvas = Canvas(tech, route.net)
        router.draw_route(canvas, route)
        for layer in ("met2", "met3", "met4"):
            metal.setdefault(route.net, {}).setdefault(layer, kdb.Region())
            metal[route.net][layer] += canvas.region(layer)
    return metal


def crossings(router, tech):
    metal = net_metal(router, tech)
    nets = sorted(metal)
    found = []
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            for layer, region in metal[first].items():
                space = router.space[layer]
                if not (region.sized(space - 1) & metal[second][layer]).is_empty():
                    found.append((first, second, layer))
    return found


def test_no_two_nets_come_within_a_spacing(built):
    assert crossings(built[1], built[2].tech) == []


def test_smaller_capacitors_route_without_a_short():
    comparator = replace(sizing.size()[0], capacitor_side=2.6)
    _, router, canvas = layout.build(comparator)
    assert crossings(router, canvas.tech) == []
