import pytest

from test_benches import BENCHES, STANDINS, TROUBLE, body, run_standin as run

PERIOD = 83.33e-9
RESOLUTION_MV = 0.44 / 20


@pytest.mark.parametrize("name", ["offset", "noaz", "power", "decision", "kickback", "noise",
                                  "memory"])
def test_standin_ends_with_the_bench(name):
    bench = body(BENCHES / f"{name}.sp")
    assert body(STANDINS / f"{name}_standin.sp")[-len(bench):] == bench


@pytest.mark.parametrize("name", ["offset", "noaz"])
@pytest.mark.parametrize("planted", [0.7, -0.7, 63.9, -63.9])
def test_search_finds_a_planted_offset(tmp_path, name, planted):
    code, log, figures = run(tmp_path, name, [(".param planted=0.7m",
                                               f".param planted={planted}m")])
    assert code == 0 and not TROUBLE.search(log), log
    found, = figures["offset_mv"]
    resolution, = figures["resolution_mv"]
    assert resolution <= RESOLUTION_MV
    assert abs(found - planted) <= resolution / 2


@pytest.mark.parametrize("name", ["offset", "noaz"])
@pytest.mark.parametrize("planted", [64.5, -64.5])
def test_search_beyond_its_window_prints_no_offset(tmp_path, name, planted):
    _, log, figures = run(tmp_path, name, [(".param planted=0.7m",
                                            f".param planted={planted}m")])
    assert "offset_mv" not in figures, log


def test_search_without_a_decision_prints_no_offset(tmp_path):
    _, log, figures = run(tmp_path, "offset", [
        ("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e6 * v(held)))", "boutp outp vss v = {vdd} / 2")])
    assert "offset_mv" not in figures, log


@pytest.mark.parametrize("changes, overshoot", [
    ((), 5),
    ((("vga ga vss pwl(0 2.1 83.33n 2.7 90n 2.07 120n 2.1)", "vga ga vss 2.1"),
      ("vgb gb vss 2.1", "vgb gb vss pwl(0 2.1 83.33n 2.7 90n 2.04 120n 2.1)")), 10),
])
def test_overshoot_of_the_gates_difference_in_either_sense(tmp_path, changes, overshoot):
    code, log, figures = run(tmp_path, "offset", changes)
    assert code == 0, log
    assert figures["overshoot_pct"] == [pytest.approx(overshoot, abs=1e-6)]


def test_current_against_static_current_and_switched_charge(tmp_path):
    code, log, figures = run(tmp_path, "power")
    assert code == 0 and not TROUBLE.search(log), log
    vdd = 3.3
    comparisons = 11
    expected = 5e-6 + 20e-6 + 0.1e-12 * vdd * comparisons / (12 * PERIOD)
    assert figures["current_ua"] == [pytest.approx(expected * 1e6, rel=0.01)]


def test_current_without_alternating_outputs_is_not_printed(tmp_path):
    _, log, figures = run(tmp_path, "power", [
        ("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e6 * v(held)))", "boutp outp vss v = 0")])
    assert "current_ua" not in figures, log
