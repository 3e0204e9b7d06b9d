import math
import tomllib

import pytest

from conftest import ROOT, write_combined_models
from lovprim.comparator.latch import StrongArmLatch
from lovprim.comparator.schematic import Comparator
from test_benches import BENCHES, STANDINS, TROUBLE, body, run_standin

CELL = "strongarm_w8_l1_f4_t8_n8_p2_r1_l0p5"
COEFFICIENTS = ROOT / "studies" / "mismatch" / "coefficients.toml"
PLANTED = ".param planted=2.3m"
RESOLUTION_MV = 128 / 2 ** 12
# A measure keeps seven digits, so trials near 128 mV lose about 0.05 uV each.
DIGITS_MV = 1e-4
FIRST_WINDOW = "vw1 w1 0 pulse(0 1 {open} 0.2n 0.2n 1.5n 1)"
ORDER_CHECK = "(disorder eq 0) and "
DECISION_CHECK = "(undecided eq 0) and "


def run(tmp_path, changes=()):
    write_combined_models(tmp_path)
    return run_standin(tmp_path, "latch", changes)


def planted(value_mv):
    return (PLANTED, f".param planted={value_mv}m")


def pelgrom_mv(path=COEFFICIENTS):
    """sqrt(2) Avt / sqrt(W L) of the latch's input pair, with the kit's Avt for one device."""
    try:
        data = tomllib.loads(path.read_text())
        avt = data["nfet_g5v0d10v5"]["kit_parameter_value"] * 1e3
    except OSError as error:
        pytest.fail(f"{path}: cannot read the coefficients: {error.strerror}")
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        pytest.fail(f"{path}: the coefficients are garbled: {error}")
    latch = StrongArmLatch()
    area = latch.input_w * latch.input_l * latch.input_fingers
    return math.sqrt(2) * avt / math.sqrt(area)


def test_standin_ends_with_the_bench():
    bench = body(BENCHES / "latch.sp")
    assert body(STANDINS / "latch_standin.sp")[-len(bench):] == bench


def test_bench_holds_the_cell_and_no_planted_offset():
    text = (BENCHES / "latch.sp").read_text()
    assert f"xdut ia ib clk oa ob vdd 0 {CELL}" in text.splitlines()
    assert Comparator().latch().name == CELL
    assert "planted" not in text


@pytest.mark.parametrize("offset", [2.3, -7.1, 127.9, -127.9])
def test_search_finds_a_planted_offset(tmp_path, offset):
    code, log, figures = run(tmp_path, [planted(offset)])
    assert code == 0 and not TROUBLE.search(log), log
    found, = figures["offset_mv"]
    resolution, = figures["resolution_mv"]
    assert resolution == pytest.approx(RESOLUTION_MV, abs=DIGITS_MV)
    assert abs(found - offset) <= resolution / 2 + DIGITS_MV


@pytest.mark.parametrize("offset", [128.5, -128.5])
def test_search_beyond_its_window_prints_no_offset(tmp_path, offset):
    _, log, figures = run(tmp_path, [planted(offset)])
    assert "offset_mv" not in figures, log


@pytest.mark.parametrize("outputs", [
    ("boa oa vss v = {vdd}", "bob ob vss v = {vdd}"),
    ("boa oa vss v = {vdd} - v(clk)", "bob ob vss v = {vdd} - v(clk)"),
])
def test_search_without_a_decision_prints_no_offset(tmp_path, outputs):
    oa, ob = outputs
    _, log, figures = run(tmp_path, [
        ("boa oa vss v = {vdd} - v(clk) / 2 * (1 + tanh(1e6 * v(held)))", oa),
        ("bob ob vss v = {vdd} - v(clk) / 2 * (1 - tanh(1e6 * v(held)))", ob)])
    assert "offset_mv" not in figures, log


# A window of 0.05 ns leaves the first bit at about 0.96, taken as decided, so that
# the first step is 59 mV rather than 64 mV and the sixth trial lands at 1.1 mV,
# above the first trial's bound of zero.
@pytest.mark.parametrize("checked, printed", [(True, False), (False, True)])
def test_trial_outside_its_bounds_prints_no_offset(tmp_path, checked, printed):
    changes = [planted(-1.0),
               (FIRST_WINDOW, FIRST_WINDOW.replace(" 1.5n 1)", " 0.05n 1)"))]
    if not checked:
        changes.append((ORDER_CHECK, ""))
    code, log, figures = run(tmp_path, changes)
    assert code == 0 and not TROUBLE.search(log), log
    assert ("offset_mv" in figures) == printed, log
    if printed:
        assert figures["offset_mv"] == [pytest.approx(-1.0, abs=RESOLUTION_MV)]


# Edges of 0.02 ns and a window of 0.1 ns leave the first bit at about 0.15, half
# taken, and its step at 45 mV. The trials still keep within their bounds, so that
# only the decision check refuses the search.
@pytest.mark.parametrize("checked, printed", [(True, False), (False, True)])
def test_half_taken_decision_prints_no_offset(tmp_path, checked, printed):
    changes = [planted(30.0),
               (FIRST_WINDOW, FIRST_WINDOW.replace(" 0.2n 0.2n 1.5n 1)", " 0.02n 0.02n 0.1n 1)"))]
    if not checked:
        changes.append((DECISION_CHECK, ""))
    code, log, figures = run(tmp_path, changes)
    assert code == 0 and not TROUBLE.search(log), log
    assert ("offset_mv" in figures) == printed, log
    if printed:
        assert figures["offset_mv"] == [pytest.approx(30.0, abs=RESOLUTION_MV)]


def test_search_without_models_fails(tmp_path):
    code, log, figures = run_standin(tmp_path, "latch")
    assert "offset_mv" not in figures, log
    assert code != 0 or TROUBLE.search(log), log


def test_pelgrom_term_of_the_input_pair():
    assert pelgrom_mv() == pytest.approx(2.05, abs=0.005)


@pytest.mark.parametrize("text, says", [
    (None, "cannot read"),
    ("[nfet_g5v0d10v5\nkit_parameter_value = 0.0082\n", "garbled"),
    ("[nfet_g5v0d10v5]\nkit_parameter = 0.0082\n", "garbled"),
    ("[nfet_g5v0d10v5]\nkit_parameter_value = \"0.0082\"\n", "garbled"),
])
def test_pelgrom_term_without_coefficients_fails(tmp_path, text, says):
    path = tmp_path / "coefficients.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pytest.fail.Exception, match=says):
        pelgrom_mv(path)
