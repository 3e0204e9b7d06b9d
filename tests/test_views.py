import re
import shutil
import subprocess

import pytest

from lovprim.ngspice import SimulationError, printed
from test_benches import ROOT, TROUBLE, simulate
from test_comparator import folder  # noqa: F401

XSCHEM = ROOT / "xschem"
SUPPLY = 3.3
PIN = re.compile(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=(\w+) sim_pinnumber=(\d+)\}$")
SUBCIRCUIT = re.compile(r"^\.subckt comparator\s+(.*)$", re.IGNORECASE | re.MULTILINE)
DIRECTIONS = {"vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "ibias": "in",
              "az": "in", "clk": "in", "outp": "out", "outn": "out"}
MEASURES = ("plus_outp", "plus_outn", "minus_outp", "minus_outn")


def symbol_pins(path):
    """The symbol's pins as (name, direction) in the order of their sim_pinnumber."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            match = PIN.match(line)
            if not match:
                pytest.fail(f"unread pin line in {path}: {line}")
            pins.append((int(match[3]), match[1], match[2]))
    return [(name, direction) for _, name, direction in sorted(pins)]


def netlist_and_run(work, library, folder):
    """Netlist the testbench from library with xschem in batch mode and run it in folder."""
    program = shutil.which("xschem")
    if program is None:
        pytest.fail("xschem is not on PATH")
    rcfile = work / "xschemrc"
    rcfile.write_text(f"append XSCHEM_LIBRARY_PATH :{library}\n")
    done = subprocess.run([program, "-q", "-x", "-n", "-s", "--rcfile", str(rcfile), "-o", str(work),
                           "-N", "comparator_tb.spice", str(library / "comparator_tb.sch")],
                          cwd=work, capture_output=True, text=True)
    deck = work / "comparator_tb.spice"
    if done.returncode != 0 or not deck.is_file():
        return False, done.stdout + done.stderr
    shutil.copy(deck, folder / "comparator_tb.spice")
    code, log, _ = simulate(folder / "comparator_tb.spice", folder)
    return code == 0 and not TROUBLE.search(log), log


def decided(log):
    """True when +5 mV set outp and -5 mV set outn, each past 90 % of the supply."""
    try:
        figures = printed(log, MEASURES, "the testbench's log")
    except SimulationError:
        return False
    high, low = 0.9 * SUPPLY, 0.1 * SUPPLY
    return (figures["plus_outp"] > high and figures["plus_outn"] < low
            and figures["minus_outn"] > high and figures["minus_outp"] < low)


def test_symbol_pins_are_the_subcircuit_ports_in_order(folder):  # noqa: F811
    match = SUBCIRCUIT.search((folder / "comparator.spice").read_text())
    assert match, "no .subckt comparator"
    ports = match[1].split()
    assert [name for name, _ in symbol_pins(XSCHEM / "comparator.sym")] == ports
    assert dict(symbol_pins(XSCHEM / "comparator.sym")) == DIRECTIONS


def test_testbench_decides_five_millivolts_of_either_sign(tmp_path, folder):  # noqa: F811
    ran, log = netlist_and_run(tmp_path, XSCHEM, folder)
    assert ran, log
    assert decided(log), log
    deck = (tmp_path / "comparator_tb.spice").read_text()
    assert "xdut vdd 0 inp inn ibias az clk outp outn comparator" in deck.splitlines()


def test_symbol_with_two_pins_swapped_fails_the_testbench(tmp_path, folder):  # noqa: F811
    library = tmp_path / "xschem"
    library.mkdir()
    shutil.copy(XSCHEM / "comparator_tb.sch", library)
    text = (XSCHEM / "comparator.sym").read_text()
    swapped = (text.replace("name=inp dir=in sim_pinnumber=3", "name=inp dir=in sim_pinnumber=4")
               .replace("name=inn dir=in sim_pinnumber=4", "name=inn dir=in sim_pinnumber=3"))
    assert swapped.count("sim_pinnumber=3") == swapped.count("sim_pinnumber=4") == 1
    assert swapped != text
    (library / "comparator.sym").write_text(swapped)
    ran, log = netlist_and_run(tmp_path, library, folder)
    assert not (ran and decided(log)), log


def test_missing_symbol_fails_the_testbench(tmp_path, folder):  # noqa: F811
    library = tmp_path / "xschem"
    library.mkdir()
    shutil.copy(XSCHEM / "comparator_tb.sch", library)
    ran, log = netlist_and_run(tmp_path, library, folder)
    assert not (ran and decided(log)), log


@pytest.mark.parametrize("log", [
    "",
    "plus_outp = 3.3\nplus_outn = 0\nminus_outp = 0\n",
    "plus_outp = 3.3\nplus_outn = 0\nminus_outp = 0\nminus_outn = x\n",
    "plus_outp = 2.9\nplus_outn = 0\nminus_outp = 0\nminus_outn = 3.3\n",
    "plus_outp = 3.3\nplus_outn = 0\nminus_outp = 0.4\nminus_outn = 3.3\n",
], ids=["no figures", "missing figure", "garbled figure", "low just past the limit",
        "high side left up"])
def test_decision_check_refuses_what_is_not_two_clean_decisions(log):
    assert not decided(log)


def test_decision_check_takes_two_clean_decisions():
    assert decided("plus_outp = 3.0\nplus_outn = 0.3\nminus_outp = 0.3\nminus_outn = 3.0\n")
