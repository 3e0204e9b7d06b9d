import re
import shutil

import pytest

from conftest import write_combined_models
from lovprim.comparator import sizing
from lovprim.comparator.__main__ import main
from lovprim.comparator.schematic import Comparator
from test_benches import BENCHES, STANDINS, TROUBLE, body, run_standin, simulate

KIT_DEVICES = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
               "sky130_fd_pr__cap_mim_m3_1"}
IDEAL = tuple("RCLVIEFGHB")
RECOVERY = STANDINS / "recovery_standin.sp"
# the stand-in's equalise falls half way at 178.81 ns, the bench's clk at 2 periods
EQUALISE_NS = 178.81 - 2 * 83.33


def subcircuits(lines):
    return {line.split()[1] for line in lines if line.startswith(".subckt ")}


def models(lines):
    return [next(word for word in reversed(line.split()) if "=" not in word)
            for line in lines if line.startswith("X")]


def test_netlist_holds_kit_devices_and_its_own_cells_only():
    lines = Comparator().spice()
    assert ".subckt comparator vdd vss inp inn ibias az clk outp outn" in lines
    assert lines[-1] == ".ends comparator"
    assert set(models(lines)) <= KIT_DEVICES | subcircuits(lines)
    assert " m=" not in "\n".join(lines)
    assert not [line for line in lines if line.upper().startswith(IDEAL)]


def test_core_leaves_out_the_capacitors_and_the_autozero_switches():
    comparator = Comparator()
    lines = comparator.core_spice()
    assert ".subckt comparator_core vdd vss ga gb ibias clk outp outn" in lines
    assert comparator.capacitors().name not in subcircuits(lines) | set(models(lines))
    assert comparator.switch().name not in models(lines)
    assert not {"az", "azb"} & {word for line in lines[lines.index(
        ".subckt comparator_core vdd vss ga gb ibias clk outp outn"):] for word in line.split()}
    assert f"Xpulse clk vss equalise equaliseb vdd vss {comparator.pulse().name}" in lines


@pytest.mark.parametrize("device, phases", [("pfet", "azb az vdd"), ("nfet", "az azb vss")])
def test_autozero_switches_close_while_az_is_high(device, phases):
    comparator = Comparator(switch_device=device)
    lines = comparator.spice()
    switch = comparator.switch().name
    assert switch.startswith(f"switch_{device}_")
    assert f"Xautozeroa ga da {phases} {switch}" in lines
    assert f"Xautozerob gb db {phases} {switch}" in lines


def gate_loads(lines, node):
    """Name, model and size of each device whose gate is node."""
    loads = []
    for line in lines:
        words = line.split()
        if line.startswith("X") and len(words) > 3 and words[2] == node:
            loads.append((words[0], words[5], *words[6:]))
    return sorted(loads)


def test_latch_outputs_see_equal_loads_and_only_buffers_reach_the_sr_latch():
    lines = Comparator().output().spice()
    loads_a = gate_loads(lines, "oa")
    loads_b = gate_loads(lines, "ob")
    assert sorted(load[1:] for load in loads_a) == sorted(load[1:] for load in loads_b)
    assert not [load for load in loads_a + loads_b if load[0].startswith("Xset")]
    assert [load[0] for load in gate_loads(lines, "oa2")] == ["Xsetan1", "Xsetap1"]
    assert [load[0] for load in gate_loads(lines, "ob2")] == ["Xsetbn1", "Xsetbp1"]


def test_latch_pair_needs_32_um2_a_side():
    with pytest.raises(ValueError, match="at least 32 um2 a side"):
        Comparator(latch_w=7.9, latch_l=1, latch_fingers=4).check()
    Comparator(latch_w=8, latch_l=1, latch_fingers=4).check()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    write_combined_models(folder)
    assert main(["build", "--out", str(folder)]) == 0
    shutil.copy(folder / "spice" / "comparator.spice", folder)
    return folder


def run(folder, name, lines):
    """Run lines as sign-off does, the models, vdd and the cell after the title."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], ".include models.spice", ".param vdd=3.3",
                               ".include comparator.spice", *lines[1:]]) + "\n")
    code, log, figures = simulate(deck, folder)
    assert code == 0 and not TROUBLE.search(log), log
    return figures


@pytest.fixture(scope="module")
def headroom(folder):
    return run(folder, "headroom", (BENCHES / "headroom.sp").read_text().splitlines())


def test_gain_against_the_tables(headroom):
    comparator, _ = sizing.size()
    estimate = sizing.analyse(comparator, "tt", sizing.load_tables(),
                              sizing.load_coefficients())["gain"]
    assert len(headroom["gain"]) == 1
    assert estimate == pytest.approx(headroom["gain"][0], rel=0.2)


def test_autozero_headroom_against_an_operating_point(folder, headroom):
    text = (BENCHES / "headroom.sp").read_text()
    devices = re.findall(r"^save (@\S+)\[vds\] \1\[vdsat\]$", text, re.MULTILINE)
    assert len(devices) == 10
    lines = ["comparator at the auto-zero point",
             "xdut vdd 0 inp inn ibias az clk outp outn comparator",
             "vvdd vdd 0 3.3", "ibias vdd ibias 5u", "vaz az 0 3.3", "vclk clk 0 0",
             "vinp inp 0 1.65", "vinn inn 0 1.65", ".control", "op"]
    for index, device in enumerate(devices):
        lines += [f"let vds{index} = {device}[vds]", f"let vdsat{index} = {device}[vdsat]",
                  f"print vds{index} vdsat{index}"]
    figures = run(folder, "autozero", [*lines, ".endc", ".end"])
    least = min(figures[f"vds{index}"][0] - figures[f"vdsat{index}"][0]
                for index in range(len(devices)))
    assert len(headroom["headroom_autozero_v"]) == 1
    assert least == pytest.approx(headroom["headroom_autozero_v"][0], abs=1e-3)


def test_recovery_standin_ends_with_the_bench():
    bench = body(BENCHES / "recovery.sp")
    assert body(RECOVERY)[-len(bench):] == bench


@pytest.mark.parametrize("positive, negative", [(0.7, -0.3), (0.3, -0.7), (-0.7, 0.3)])
def test_recovery_prints_the_greater_imbalance_referred_to_the_input(tmp_path, positive,
                                                                      negative):
    code, log, figures = run_standin(tmp_path, "recovery", [
        (".param positive=0.7m", f".param positive={positive}m"),
        (".param negative=-0.3m", f".param negative={negative}m")])
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["gain"] == pytest.approx([8], rel=1e-3)
    assert figures["imbalance_mv"] == pytest.approx([0.7], abs=1e-3)
    assert figures["residual_uv"] == pytest.approx([87.5], abs=0.2)
    assert figures["equalise_ns"] == pytest.approx([EQUALISE_NS], abs=0.1)


@pytest.mark.parametrize("old, new", [
    ("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e3 * (v(inp) - v(inn))))",
     "boutp outp vss v = {vdd}"),
    ("bda da vss v = 2 - 8 * (v(inp) - v(inn)) + v(left)",
     "bda da vss v = 2 + 8 * (v(inp) - v(inn)) + v(left)"),
    ("bda da vss v = 2 - 8 * (v(inp) - v(inn)) + v(left)", "bda da vss v = 2 + v(left)"),
])
def test_recovery_without_its_decisions_or_gain_prints_nothing(tmp_path, old, new):
    _, log, figures = run_standin(tmp_path, "recovery", [(old, new)])
    assert "residual_uv" not in figures and "imbalance_mv" not in figures, log


def test_recovery_without_the_end_of_equalising_fails(tmp_path):
    code, log, figures = run_standin(tmp_path, "recovery", [
        ("vequalise equalise vss pwl(0 0 166.76n 0 166.86n 3.3 178.76n 3.3 178.86n 0)",
         "vequalise equalise vss pwl(0 0 166.76n 0 166.86n 3.3)")])
    assert "equalise_ns" not in figures, log
    assert code != 0 or TROUBLE.search(log), log
