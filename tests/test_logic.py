import re
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from lovprim import views
from lovprim.check import geometry
from lovprim.comparator.logic import (LEAST_LOAD_UM, EqualisePulse, Gate, PhaseDriver, SrLatch,
                                      chain)
from lovprim.comparator.schematic import Comparator, Logic
from lovprim.tech import UnknownTechnology, sky130

CELLS = ("output", "pulse", "phases")
CHANGED = Comparator(logic=Logic(1.5, 3.0, 0.6), delay_w=0.5, delay_l=5.0,
                     delay_load_side=LEAST_LOAD_UM)
BODY = {sky130.DEVICES["nfet"]: "vss", sky130.DEVICES["pfet"]: "vdd"}


def flat_devices(comparator):
    """The logic devices of each cell, as the flat schematic's body() wrote them."""
    logic = comparator.logic
    found = {cell: [] for cell in CELLS}

    def device(cell, name, kind, drain, gate, source, w, l):
        body = "vss" if kind == "nfet" else "vdd"
        found[cell].append((name, drain, gate, source, body, sky130.DEVICES[kind], w, l))

    def inverter(cell, name, output, source):
        device(cell, f"{name}n", "nfet", output, source, "vss", logic.nfet_w, logic.l)
        device(cell, f"{name}p", "pfet", output, source, "vdd", logic.pfet_w, logic.l)

    def nand(cell, name, output, first, second):
        device(cell, f"{name}n1", "nfet", output, first, f"{name}_mid", logic.nfet_w, logic.l)
        device(cell, f"{name}n2", "nfet", f"{name}_mid", second, "vss", logic.nfet_w, logic.l)
        device(cell, f"{name}p1", "pfet", output, first, "vdd", logic.pfet_w, logic.l)
        device(cell, f"{name}p2", "pfet", output, second, "vdd", logic.pfet_w, logic.l)

    def nor(cell, name, output, first, second):
        device(cell, f"{name}n1", "nfet", output, first, "vss", logic.nfet_w, logic.l)
        device(cell, f"{name}n2", "nfet", output, second, "vss", logic.nfet_w, logic.l)
        device(cell, f"{name}p1", "pfet", f"{name}_mid", first, "vdd", logic.pfet_w, logic.l)
        device(cell, f"{name}p2", "pfet", output, second, f"{name}_mid", logic.pfet_w, logic.l)

    # equalising pulse
    nor("pulse", "ready", "ready", "clk", "az")
    inverter("pulse", "busy", "busy", "ready")
    device("pulse", "delayp", "pfet", "slow", "busy", "vdd", comparator.delay_w,
           comparator.delay_l)
    device("pulse", "delayn", "nfet", "slow", "busy", "vss", comparator.delay_w,
           comparator.delay_l)
    device("pulse", "delayload", "nfet", "vss", "slow", "vss", comparator.delay_load_side,
           comparator.delay_load_side)
    device("pulse", "latep", "pfet", "clklate", "slow", "vdd", 0.42, 1)
    device("pulse", "laten", "nfet", "clklate", "slow", "vss", 0.42, 1)
    inverter("pulse", "lateb", "clklateb", "clklate")
    nor("pulse", "equalise", "equalise", "busy", "clklateb")
    inverter("pulse", "equaliseb", "equaliseb", "equalise")

    # buffers, sr latch and output drivers
    inverter("output", "buffera1", "oa1", "oa")
    inverter("output", "buffera2", "oa2", "oa1")
    inverter("output", "bufferb1", "ob1", "ob")
    inverter("output", "bufferb2", "ob2", "ob1")
    nand("output", "seta", "q", "oa2", "qb")
    nand("output", "setb", "qb", "ob2", "q")
    inverter("output", "outputp", "outp", "q")
    inverter("output", "outputn", "outn", "qb")

    # The flat schematic wrote the phase driver in spice() as Xphasen and Xphasep.
    inverter("phases", "phase", "azb", "az")
    return found


def instances(cell):
    """The cell's SPICE instances as (name, drain, gate, source, body, model, w, l)."""
    found = []
    for line in cell.spice():
        if line.startswith("X"):
            name, drain, gate, source, body, model, w, l = line.split()
            found.append((name[1:], drain, gate, source, body, model,
                          float(w.removeprefix("w=")), float(l.removeprefix("l="))))
    return found


def texts(layout, layer):
    """Strings and positions of the texts on a layer of the top cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [(shape.text.string, shape.text.trans.disp)
            for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


@pytest.fixture(scope="module", params=CELLS)
def drawn(request, tmp_path_factory):
    cell = getattr(Comparator(), request.param)()
    canvas = cell.draw()
    folder = tmp_path_factory.mktemp(request.param)
    gds = folder / f"{cell.name}.gds"
    intent = folder / f"{cell.name}.json"
    views.write_gds(canvas, gds)
    views.write_intent(cell.intent(), intent)
    layout = kdb.Layout()
    layout.read(str(gds))
    return SimpleNamespace(cell=cell, canvas=canvas, gds=gds, intent=intent, layout=layout)


@pytest.mark.parametrize("comparator", [Comparator(), CHANGED], ids=["default", "changed"])
@pytest.mark.parametrize("name", CELLS)
def test_cell_devices_are_the_flat_schematic_devices(comparator, name):
    found = [device for device in instances(getattr(comparator, name)())
             if not device[0].startswith("dummy")]
    assert sorted(found) == sorted(flat_devices(comparator)[name])


@pytest.mark.parametrize("comparator", [Comparator(), CHANGED], ids=["default", "changed"])
def test_comparator_instantiates_each_logic_cell_by_name(comparator):
    lines = comparator.spice()
    start = next(index for index, line in enumerate(lines)
                 if line.startswith(".subckt comparator "))
    block = lines[start:]
    wanted = {
        "Xoutput": (comparator.output(), "oa ob outp outn vdd vss"),
        "Xpulse": (comparator.pulse(), "clk az equalise equaliseb vdd vss"),
        "Xphases": (comparator.phases(), "az azb vdd vss"),
    }
    for instance, (cell, nets) in wanted.items():
        assert block.count(f"{instance} {nets} {cell.name}") == 1
        assert lines.count(f".subckt {cell.name} {nets}") == 1

    # no kit device left flat in the comparator
    assert not [line for line in block
                if line.startswith("X") and BODY.keys() & set(line.split())]

    core = comparator.core_spice()
    assert f"Xoutput oa ob outp outn vdd vss {comparator.output().name}" in core
    assert f"Xpulse clk vss equalise equaliseb vdd vss {comparator.pulse().name}" in core
    assert not [line for line in core if line.startswith("Xphases")]


@pytest.mark.parametrize("name", CELLS)
def test_every_dummy_has_its_gate_on_its_well_supply(name):
    cell = getattr(Comparator(), name)()
    for device, drain, gate, source, body, model, *_ in instances(cell):
        if device.startswith("dummy"):
            assert (gate, body) == (BODY[model], BODY[model]), device
    nfet, pfet, _ = cell.rows()
    for row in nfet + pfet:
        for finger in row.fingers():
            if finger.device == "dummy":
                assert finger.gate == BODY[sky130.DEVICES[row.device]]
                assert finger.left != finger.right


def test_two_inverters_share_their_supply_strip():
    gates = [Gate("inverter", "first", "x", ("a",)), Gate("inverter", "second", "y", ("x",))]
    row, terminals = chain("nfet", 1, 0.5, gates)
    assert row.strips == ("x", "vss", "y")
    assert row.gates == ("a", "x")
    assert row.devices == ("firstn", "secondn")
    assert terminals == {"firstn": ("x", "a", "vss"), "secondn": ("y", "x", "vss")}


@pytest.mark.parametrize("device, supply", [("nfet", "vss"), ("pfet", "vdd")])
def test_a_dummy_on_the_supply_parts_gates_whose_strips_cannot_meet(device, supply):
    gates = [Gate("inverter", "first", "x", ("a",)), Gate("inverter", "second", "y", ("x",)),
             Gate("inverter", "third", "z", ("y",))]
    row, terminals = chain(device, 1, 0.5, gates)
    letter = device[0]
    assert row.strips == ("x", supply, "y", "z", supply)
    assert row.gates == ("a", "x", supply, "y")
    assert row.devices == (f"first{letter}", f"second{letter}", "dummy", f"third{letter}")
    assert "dummy" not in terminals


@pytest.mark.parametrize("kind, device, strips, gates, devices", [
    ("nand", "nfet", ("out", "g_mid", "vss"), ("a", "b"), ("gn1", "gn2")),
    ("nand", "pfet", ("out", "vdd", "out"), ("a", "b"), ("gp1", "gp2")),
    ("nor", "nfet", ("out", "vss", "out"), ("a", "b"), ("gn1", "gn2")),
    ("nor", "pfet", ("out", "g_mid", "vdd"), ("b", "a"), ("gp2", "gp1")),
])
def test_series_pair_has_the_flat_schematic_order(kind, device, strips, gates, devices):
    row, _ = chain(device, 1, 0.5, [Gate(kind, "g", "out", ("a", "b"))])
    assert (row.strips, row.gates, row.devices) == (strips, gates, devices)


@pytest.mark.parametrize("name, pairs", [
    ("output", {"setan1": {"q", "seta_mid"}, "setan2": {"seta_mid", "vss"},
                "setbn1": {"qb", "setb_mid"}, "setbn2": {"setb_mid", "vss"}}),
    ("pulse", {"equalisep2": {"equalise", "equalise_mid"},
               "equalisep1": {"equalise_mid", "vdd"}}),
])
def test_series_pairs_of_the_cells_are_drawn_in_order(name, pairs):
    nfet, pfet, _ = getattr(Comparator(), name)().rows()
    strips = {finger.device: {finger.left, finger.right}
              for row in nfet + pfet for finger in row.fingers()}
    assert {device: strips[device] for device in pairs} == pairs


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    layout = drawn.layout
    assert layout.top_cell().name == drawn.cell.name
    labels = []
    for metal, layer in sky130.LABELS.items():
        shapes = kdb.Region(layout.top_cell().begin_shapes_rec(
            layout.find_layer(*sky130.LAYERS[metal])))
        for name, point in texts(layout, layer):
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (shapes & spot).is_empty(), f"{name} on {metal}"
            labels.append(name)
    assert sorted(set(labels)) == sorted(drawn.cell.ports)


def test_inner_nets_are_named_by_probe_texts_only(drawn):
    assert sky130.PROBE == (83, 44)
    assert sky130.PROBE not in sky130.LABELS.values()
    probes = [name for name, _ in texts(drawn.layout, sky130.PROBE)]
    assert sorted(probes) == sorted(drawn.cell.inner())
    assert not set(probes) & set(drawn.cell.ports)
    labels = {name for layer in sky130.LABELS.values() for name, _ in texts(drawn.layout, layer)}
    assert not labels & set(drawn.cell.inner())


def test_inner_nets_of_the_latch_and_the_pulse():
    assert sorted(Comparator().output().inner()) == sorted(
        ["oa1", "oa2", "ob1", "ob2", "q", "qb", "seta_mid", "setb_mid"])
    assert sorted(Comparator().pulse().inner()) == sorted(
        ["ready", "ready_mid", "busy", "slow", "clklate", "clklateb", "equalise_mid"])
    assert Comparator().phases().inner() == []


@pytest.mark.parametrize("cell, message", [
    (SrLatch(nfet_w=0.4), r"srlatch_n0p4_p2_l0p5: nfet .*w = 0.4 um is under the transistor "
                          r"width 0.42 um \(diff/tap.2\)"),
    (SrLatch(nfet_w=0.415), r"w = 0.415 um is under .* \(diff/tap.2\)"),
    (EqualisePulse(delay_w=0.415), r"nfet delayn: w = 0.415 um .* \(diff/tap.2\)"),
    (EqualisePulse(delay_l=0.495), r"nfet delayn: l = 0.495 um is under the thick-oxide gate "
                                   r"length 0.5 um \(poly.13\)"),
    (EqualisePulse(load_side=LEAST_LOAD_UM - 0.005),
     "a gate load of 3.495 um a side is under 3.5 um"),
], ids=["nfet_w", "nfet_w_past", "delay_w", "delay_l", "load"])
def test_sizes_under_the_limits_are_refused(cell, message):
    for method in (cell.check, cell.spice, cell.draw):
        with pytest.raises(ValueError, match=message):
            method()


def test_comparator_refuses_a_gate_load_under_the_least():
    with pytest.raises(ValueError, match="under 3.5 um"):
        Comparator(delay_load_side=3.495).check()


def test_least_sizes_are_accepted():
    assert LEAST_LOAD_UM == 3.5
    EqualisePulse(load_side=LEAST_LOAD_UM).draw()
    EqualisePulse(delay_w=0.42, delay_l=0.5).draw()
    SrLatch(nfet_w=0.42).draw()
    Comparator(delay_load_side=LEAST_LOAD_UM).check()


@pytest.mark.parametrize("cell, error, message", [
    (SrLatch(kit="nokit"), UnknownTechnology, "no technology named 'nokit'"),
    (SrLatch(nfet_w="wide"), ValueError, None),
    (PhaseDriver(pfet_w=2.002), ValueError, r"phasep: 2.002 um is not on the 0.005 um grid"),
], ids=["kit", "not_a_number", "off_grid"])
def test_garbled_descriptions_fail(cell, error, message):
    for method in (cell.check, cell.spice, cell.draw):
        with pytest.raises(error, match=message):
            method()


def test_geometric_check_passes_the_drawn_cell(drawn):
    assert geometry.check(drawn.gds, drawn.intent) == []


def test_lef_lists_every_port_as_a_pin(drawn):
    text = views.lef_text(drawn.canvas, drawn.cell.ports, drawn.cell.uses)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(drawn.cell.ports)
    for port in drawn.cell.ports:
        block = text.split(f"  PIN {port}\n")[1].split(f"  END {port}\n")[0]
        assert "RECT" in block
        use = {"vdd": "POWER", "vss": "GROUND"}.get(port, "SIGNAL")
        assert f"USE {use} ;" in block


def test_sr_latch_rails_of_twin_nets_are_mirror_images():
    cell = SrLatch()
    canvas = cell.draw()
    box = canvas.bbox()
    spans = {}
    for port in canvas.ports:
        if port.layer == "met2":
            spans.setdefault(port.name, []).append((port.box.x0, port.box.x1))
    for a, b in (("oa", "ob"), ("outp", "outn")):
        mirrored = sorted((box.x0 + box.x1 - x1, box.x0 + box.x1 - x0) for x0, x1 in spans[a])
        assert mirrored == sorted(spans[b])
