import klayout.db as kdb
import pytest

from lovprim import tech as technologies
from lovprim.geometry import Box, Canvas
from lovprim.primitives.routing import GridRouter, RoutingError

TECH = technologies.load("sky130")
AREA = Box(-20000, 0, 20000, 20000)


def rail(x0, y0, length=3000):
    return Box(x0, y0, x0 + length, y0 + 320)


def terminal(router, net, box, layer="met2"):
    found = router.accesses(net, layer, box)
    assert found, f"no access to {box}"
    return found


def drawn(router):
    canvas = Canvas(TECH, "routed")
    router.draw(canvas)
    return canvas


def test_two_pins_are_joined_on_met3_and_met4():
    router = GridRouter(TECH, AREA)
    route = router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                               terminal(router, "a", rail(10000, 17000))])
    canvas = drawn(router)
    assert not canvas.region("via2").is_empty()
    assert not canvas.region("met3").is_empty()
    assert len(route.accesses) == 2
    nodes = {(index, i, j) for index, i, j in route.nodes}
    assert all(router.owner[index][(i, j)] == "a" for index, i, j in nodes)


def test_pitch_too_small_for_two_pads_is_refused():
    with pytest.raises(RoutingError, match="does not part the pads"):
        GridRouter(TECH, AREA, pitch_um=0.6)


def test_pads_of_two_nets_on_neighbouring_nodes_keep_their_spacing():
    router = GridRouter(TECH, AREA)
    assert router.pitch >= router.pad["met3"] + router.space["met3"]
    assert router.pitch >= router.pad["met4"] + router.space["met4"]


def test_route_keeps_a_spacing_from_drawn_metal():
    router = GridRouter(TECH, AREA)
    wall = kdb.Region(kdb.Box(-2000, 0, 2000, 19000))
    router.obstruct("met3", wall)
    router.obstruct("met4", wall)
    route = router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                               terminal(router, "a", rail(10000, 2000))])
    metal = drawn(router).region("met3") + drawn(router).region("met4")
    assert (metal.sized(router.space["met3"] - 1) & wall).is_empty()
    assert max(j for _, _, j in route.nodes) * router.pitch > 19000


def test_pin_under_drawn_met3_has_no_access():
    router = GridRouter(TECH, AREA)
    router.obstruct("met3", kdb.Region(kdb.Box(-16000, 1000, -11000, 3500)))
    assert router.accesses("a", "met2", rail(-15000, 2000)) == []


def test_net_kept_out_of_a_box_goes_round_it():
    router = GridRouter(TECH, AREA)
    keep = Box(-3000, 0, 3000, 15000)
    router.keep_out("a", keep)
    route = router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                               terminal(router, "a", rail(10000, 2000))])
    for _, i, j in route.nodes:
        x, y = router.position(i, j)
        assert not (keep.x0 <= x <= keep.x1 and keep.y0 <= y <= keep.y1)


def test_no_path_fails():
    router = GridRouter(TECH, AREA)
    router.keep_out("a", Box(-3000, 0, 3000, 20000))
    with pytest.raises(RoutingError, match="no path"):
        router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                           terminal(router, "a", rail(10000, 2000))])


def test_other_net_cannot_cross_an_owned_node():
    router = GridRouter(TECH, AREA)
    first = router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                               terminal(router, "a", rail(-15000, 17000))])
    second = router.route("b", [terminal(router, "b", rail(-19000, 9000, 1500)),
                                terminal(router, "b", rail(-5000, 9000))])
    assert not {(i, j) for _, i, j in first.nodes if _ == 0} & \
        {(i, j) for index, i, j in second.nodes if index == 0}
    assert not {(i, j) for index, i, j in first.nodes if index == 1} & \
        {(i, j) for index, i, j in second.nodes if index == 1}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_mirrored_pair_is_drawn_as_mirror_images(order):
    router = GridRouter(TECH, AREA)
    left = [rail(-15000, 2000), rail(-9000, 16000)]
    right = [Box(-box.x1, box.y0, -box.x0, box.y1) for box in left]
    pins = {order[0]: left, order[1]: right}
    first, second = router.route(order[0], [terminal(router, order[0], box)
                                            for box in pins[order[0]]],
                                 mirror=(order[1], [terminal(router, order[1], box)
                                                    for box in pins[order[1]]]))
    assert {router.flip(node) for node in first.nodes} == second.nodes
    assert not any(i == 0 for _, i, _ in first.nodes)
    assert {(router.flip(one), router.flip(two)) for one, two in first.edges} == second.edges


def test_mirrored_pair_with_unmatched_pins_joins_them_apart():
    router = GridRouter(TECH, AREA)
    a = [terminal(router, "a", rail(-15000, 2000)), terminal(router, "a", rail(-9000, 16000))]
    b = [terminal(router, "b", rail(12000, 2000)), terminal(router, "b", rail(6000, 12000))]
    first, second = router.route("a", a, mirror=("b", b))
    assert first.unmirrored == second.unmirrored == [1]


def test_symmetric_net_joins_twins_and_a_pin_on_the_axis():
    router = GridRouter(TECH, AREA)
    pins = [rail(-15000, 2000), rail(12000, 2000), rail(-1500, 16000)]
    route = router.route_symmetric("a", [terminal(router, "a", box) for box in pins],
                                   [1, 0, 2])
    assert route.unmirrored == []
    wires = {(one, two) for one, two in route.edges if one[0] == two[0]}
    assert {tuple(sorted((router.flip(one), router.flip(two)))) for one, two in wires} == \
        {tuple(sorted(edge)) for edge in wires}
    assert any(i == 0 for _, i, _ in route.nodes)
    assert len(route.accesses) == 3


def test_symmetric_net_joins_a_one_sided_pin_apart():
    router = GridRouter(TECH, AREA)
    pins = [rail(-15000, 2000), rail(12000, 2000), rail(8000, 16000)]
    route = router.route_symmetric("a", [terminal(router, "a", box) for box in pins],
                                   [1, 0, None])
    assert route.unmirrored == [2]
    assert len(route.accesses) == 3


def test_short_pin_gets_a_pad_that_holds_the_via():
    router = GridRouter(TECH, AREA)
    short = Box(0, 2000, 320, 2320)
    found = router.accesses("a", "met2", short)
    assert found
    pads = [box for layer, box in found[0].shapes if layer == "met2"]
    assert pads and pads[0].width >= router.cut["via2"] + 2 * router.below["via2"][1]


def test_lengthened_net_gains_an_open_stub_of_that_many_steps():
    router = GridRouter(TECH, AREA)
    route = router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                               terminal(router, "a", rail(10000, 17000))])
    before = len(route.edges)
    run = router.lengthen("a", 5)
    assert len(run) == 5 and len(route.edges) == before + 5
    assert all(router.owner[index][(i, j)] == "a" for index, i, j in run)
    assert len({index for index, _, _ in run}) == 1


def test_stub_longer_than_any_free_run_fails():
    router = GridRouter(TECH, AREA)
    router.route("a", [terminal(router, "a", rail(-15000, 2000)),
                       terminal(router, "a", rail(10000, 17000))])
    with pytest.raises(RoutingError, match="no free straight run of 100 steps"):
        router.lengthen("a", 100)
