import pytest

import generate

NETLIST = """.subckt comparator vdd vss inp inn ibias az clk outp outn
X0 xlatch_xa ob oa vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=4 l=0.5
X1 vdd oa ob vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X2 xlatch_common da xlatch_xa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
X3 clk db clk vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X4 vdd pbias da vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2
X5 da ga tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X6 da azb ga vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X7 pbias equaliseb da vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X8 vss clk xlatch_common vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X9 azb az vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X10 ga inp sky130_fd_pr__cap_mim_m3_1 l=5.35 w=5.35
Cw0 da db 1e-15
.ends comparator
"""
EXPECTED = {"X0": "latch_cross_nfet", "X1": "latch_cross_pfet", "X2": "latch_input",
            "X3": "neutralisers", "X4": "preamplifier_loads", "X5": "preamplifier_pair",
            "X6": "autozero_switches", "X7": "equaliser_clamps", "X8": "latch_clocked",
            "X9": "rest"}


def quiet_names(keep):
    netlist, counts = generate.quieted(NETLIST, keep)
    return {line.split()[0] for line in netlist.splitlines() if line.endswith(" mult=1e6")}, counts


def test_each_transistor_falls_in_its_group():
    for line in NETLIST.splitlines():
        match = generate.DEVICE.match(line)
        if match:
            assert generate.group_of(match[2], match[3], match[4], match[7]) == EXPECTED[match[1]]


def test_kept_group_alone_keeps_its_mismatch():
    quiet, counts = quiet_names(("latch_cross_nfet",))
    assert quiet == set(EXPECTED) - {"X0"}
    assert sum(counts.values()) == 10 and counts["latch_cross_nfet"] == 1


def test_every_group_kept_changes_nothing():
    netlist, _ = generate.quieted(NETLIST, generate.GROUPS)
    assert netlist == NETLIST


def test_no_group_kept_quiets_every_transistor_and_nothing_else():
    quiet, _ = quiet_names(())
    assert quiet == set(EXPECTED)


@pytest.mark.parametrize("line", [
    "X11 da db sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
    "X11 da db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 mult=2",
])
def test_garbled_or_multiplied_transistor_fails(line):
    with pytest.raises(generate.Failure):
        generate.quieted(NETLIST.replace(".ends", line + "\n.ends"), ())


def test_rms_skips_missing_values_and_gives_none_without_any():
    assert generate.rms([0.3, None, -0.4]) == pytest.approx(0.35355, rel=1e-4)
    assert generate.rms([-0.4, None, 0.3]) == pytest.approx(0.35355, rel=1e-4)
    assert generate.rms([None, None]) is None


def test_figure_printed_twice_fails():
    with pytest.raises(generate.Failure):
        generate.once("offset_mv = 0.1\noffset_mv = 0.2\n", "offset_mv", "run.log")
    assert generate.once("offset_mv = 0.1\n", "offset_first_mv", "run.log") is None
