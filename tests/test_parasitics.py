from decimal import Decimal
from pathlib import Path

import pytest

from lovprim.check import parasitics
from lovprim.check.__main__ import main

FIXTURES = Path(__file__).resolve().parent / "parasitics"
PAIRS = FIXTURES / "pairs.spice"


def femtofarads(*values):
    return tuple(Decimal(value) * parasitics.FEMTO for value in values)


def check(path, *pairs):
    return parasitics.problems(parasitics.measure(path, pairs))


def test_balanced_pair_passes():
    [balance] = parasitics.measure(PAIRS, [("oa", "ob")])
    assert (balance.first_farads, balance.second_farads) == femtofarads(16, 16)
    assert balance.difference == 0
    assert parasitics.problems([balance]) == []


def test_pair_at_the_limit_passes():
    [balance] = parasitics.measure(PAIRS, [("xa", "xb")])
    assert balance.difference == Decimal("0.02")
    assert parasitics.problems([balance]) == []


def test_pair_just_past_the_limit_fails():
    assert check(PAIRS, ("pa", "pb")) == [
        "pa:pb: pa carries 2.01 fF more than pb, a difference of 2.01% against a limit of 2.00%"]


def test_larger_second_net_is_named():
    assert check(PAIRS, ("qa", "qb")) == [
        "qa:qb: qb carries 2.01 fF more than qa, a difference of 2.01% against a limit of 2.00%"]


def test_pairs_fail_in_either_order():
    assert check(PAIRS, ("ra", "rb"))[0].startswith("ra:rb: ra carries 10.00 fF more than rb")
    assert check(PAIRS, ("rb", "ra"))[0].startswith("rb:ra: ra carries 10.00 fF more than rb")


def test_looser_limit():
    balances = parasitics.measure(PAIRS, [("ra", "rb")])
    assert parasitics.problems(balances, limit=0.4) == []
    assert len(parasitics.problems(balances, limit="0.39")) == 1


def test_coupling_between_the_pair_counts_on_both():
    [balance] = parasitics.measure(FIXTURES / "units.spice", [("c", "b")])
    assert (balance.first_farads, balance.second_farads) == femtofarads(5, "5.5")


def test_units_and_continuation_lines():
    [balance] = parasitics.measure(FIXTURES / "units.spice", [("a", "c")])
    assert (balance.first_farads, balance.second_farads) == femtofarads(5, 5)


def test_wire_resistance_joins_the_nodes_of_a_net():
    [balance] = parasitics.measure(FIXTURES / "wires.spice", [("a", "b")])
    assert (balance.first_farads, balance.second_farads) == femtofarads("2.5", 2)


def test_nets_joined_by_wire_fail(tmp_path):
    path = tmp_path / "joined.spice"
    path.write_text((FIXTURES / "wires.spice").read_text().replace("Rw2 b", "Rw2 a"))
    with pytest.raises(parasitics.ParasiticsError, match="joined by wire resistance"):
        parasitics.measure(path, [("a", "b__label1xt0")])


@pytest.mark.parametrize("pair, net", [(("oa", "zz"), "zz"), (("OA", "ob"), "OA")])
def test_missing_net_fails(pair, net):
    with pytest.raises(parasitics.ParasiticsError, match=f"net {net} is not in pairs"):
        parasitics.measure(PAIRS, [pair])


def test_net_without_capacitance_fails():
    with pytest.raises(parasitics.ParasiticsError, match="net d of units has no capacitance"):
        parasitics.measure(FIXTURES / "units.spice", [("a", "d")])


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such netlist"),
    ("missing_value.spice", r":2: capacitor C0 has 3 fields"),
    ("bad_value.spice", r":2: capacitor C0 has no readable value in '1.2.3f'"),
    ("extra_field.spice", r":2: capacitor C0 has 5 fields"),
    ("no_subckt.spice", r":2: element C0 lies outside the .subckt"),
    ("no_ends.spice", "the .subckt cell has no .ends"),
])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.measure(FIXTURES / name, [("a", "b")])


def test_netlist_of_comments_has_no_subckt(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(parasitics.ParasiticsError, match="no .subckt"):
        parasitics.measure(path, [("a", "b")])


@pytest.mark.parametrize("text", ["oa", "oa:", "oa:oa", "oa:ob:xa"])
def test_garbled_pair_fails(text):
    with pytest.raises(parasitics.ParasiticsError, match="not two different nets"):
        parasitics.parse_pair(text)


def test_command_prints_each_pair(capsys):
    assert main(["parasitics", str(PAIRS), "--pair", "oa:ob", "--pair", "xa:xb"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "parasitics: oa 16.00 fF, ob 16.00 fF, 0.00%",
        "parasitics: xa 101.00 fF, xb 99.00 fF, 2.00%",
        f"parasitics: pass: {PAIRS}"]


def test_command_fails_past_the_limit(capsys):
    assert main(["parasitics", str(PAIRS), "--pair", "oa:ob", "--pair", "pa:pb"]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("parasitics: fail: pa:pb: pa ")


@pytest.mark.parametrize("arguments, message", [
    (["--pair", "oa:zz"], "net zz is not in pairs"),
    (["--pair", "oa"], "pair 'oa' is not two different nets"),
    (["--pair", "oa:ob", "--limit", "two"], "limit 'two' is not a number"),
    (["--pair", "oa:ob", "--limit", "-0.01"], "limit -0.01 is not a fraction"),
])
def test_command_errors(capsys, arguments, message):
    assert main(["parasitics", str(PAIRS), *arguments]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


@pytest.mark.parametrize("text, message", [
    ("+ a b\n.subckt cell a b\n.ends cell\n", ":1: a continuation line follows nothing"),
    (".subckt cell a b\nC0 a b -1f\n.ends cell\n", ":2: capacitor C0 is negative"),
    (".subckt cell a b\nRw0 a b\n.ends cell\n", ":2: resistor Rw0 has 3 fields"),
    (".subckt cell a b\n.ends cell\n.subckt other a b\n.ends other\n", ":3: a second .subckt"),
    (".ends cell\n", ":1: an .ends without its .subckt"),
    (".subckt\n.ends\n", ":1: a .subckt without a name"),
    (".subckt cell a b\n.include caps.spice\n.ends cell\n", ":2: .include brings in"),
    (".subckt cell a b\nC0 a b 1f\n1f\n.ends cell\n", ":3: '1f' starts no element"),
    (".subckt cell a b\nC0 a b 0\n.ends cell\n", "net a of cell has no capacitance"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.measure(path, [("a", "b")])


COUPLINGS = FIXTURES / "couplings.spice"


def coupling_check(pair, aggressor):
    return parasitics.coupling_problems(
        parasitics.measure_couplings(COUPLINGS, [pair], [aggressor]))


def test_coupling_difference_at_the_limit_passes():
    [coupling] = parasitics.measure_couplings(COUPLINGS, [("da", "db")], ["clk"])
    assert (coupling.first_farads, coupling.second_farads) == femtofarads(2, "2.1")
    assert coupling_check(("da", "db"), "clk") == []


def test_coupling_difference_just_past_the_limit_fails_with_the_larger_net_named():
    assert coupling_check(("da", "db"), "phase") == [
        "da:db: da meets phase through 0.500 fF, db through 0.400 fF, 0.100 fF apart "
        "against a limit of 0.100 fF"]
    assert coupling_check(("db", "da"), "phase") == [
        "db:da: da meets phase through 0.500 fF, db through 0.400 fF, 0.100 fF apart "
        "against a limit of 0.100 fF"]


def test_coupling_sums_the_pieces_joined_by_wire_resistance():
    [coupling] = parasitics.measure_couplings(COUPLINGS, [("ga", "gb")], ["phase"])
    assert coupling.second_farads == femtofarads("0.2001")[0]
    assert coupling_check(("ga", "gb"), "phase") == [
        "ga:gb: gb meets phase through 0.200 fF, ga through 0.000 fF, 0.200 fF apart "
        "against a limit of 0.100 fF"]


def test_coupling_to_a_net_that_meets_neither_is_zero():
    [coupling] = parasitics.measure_couplings(COUPLINGS, [("ga", "gb")], ["quiet"])
    assert (coupling.first_farads, coupling.second_farads) == (0, 0)


@pytest.mark.parametrize("pair, aggressor, message", [
    (("da", "db"), "db", "aggressor db is a net of the pair da:db"),
    (("da", "db"), "absent", "net absent is not in couplings"),
    (("da", "absent"), "clk", "net absent is not in couplings"),
])
def test_coupling_to_a_wrong_net_fails(pair, aggressor, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.measure_couplings(COUPLINGS, [pair], [aggressor])


def test_coupling_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no such netlist"):
        parasitics.measure_couplings(tmp_path / "absent.spice", [("da", "db")], ["clk"])
