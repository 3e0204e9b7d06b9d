import pytest

import generate

NETLIST = """.subckt comparator vdd vss da db equalise
X0 da equalise db vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Cw0 da equalise 3e-16
Cw1 equalise db 2.5e-15
Cw2 db vdd 1e-15
Cw3 equalise equaliseb 1e-14
.ends comparator
"""


def kept(group):
    netlist, removed = generate.without(NETLIST, group)
    return [line.split()[0] for line in netlist.splitlines() if line.startswith("Cw")], removed


def test_no_group_keeps_every_capacitor():
    assert kept("") == (["Cw0", "Cw1", "Cw2", "Cw3"], 0.0)


def test_net_drops_every_capacitor_touching_it():
    names, removed = kept("equalise")
    assert names == ["Cw2"]
    assert removed == pytest.approx(1.28e-14)


def test_pair_drops_that_pair_in_either_order():
    assert kept("db~equalise")[0] == ["Cw0", "Cw2", "Cw3"]
    assert kept("equalise~db")[0] == ["Cw0", "Cw2", "Cw3"]
    assert kept("equalise~d[ab]")[0] == ["Cw2", "Cw3"]


def test_pattern_matches_whole_names_only():
    assert kept("equalis")[0] == ["Cw0", "Cw1", "Cw2", "Cw3"]
    assert kept("da~vdd")[0] == ["Cw0", "Cw1", "Cw2", "Cw3"]


def test_other_lines_are_kept():
    netlist, _ = generate.without(NETLIST, "equalise")
    assert netlist.startswith(".subckt comparator")
    assert "X0 da equalise db vss" in netlist
    assert netlist.endswith(".ends comparator\n")


@pytest.mark.parametrize("line", ["Cw9 da db", "Cw9 da db 1e-15 extra", "Cw9 da db one"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(generate.Failure):
        generate.without(NETLIST + line + "\n", "")


def test_three_part_term_fails():
    with pytest.raises(generate.Failure):
        generate.without(NETLIST, "da~db~vdd")
