import pytest

from test_benches import BENCHES, STANDINS, TROUBLE, body, run_standin as run

PERIOD = 83.33e-9
NOAZ_RESOLUTION_MV = 0.125
# the later search's bracket of 18.75 uV and the first search's of 80 uV, each with a
# little room for rounding, and the distance from a bracket's midpoint to its edge
BRACKETS_MV = {"offset_mv": 0.02, "offset_first_mv": 0.081}
CLOSE_MV = {"offset_mv": 0.02, "offset_first_mv": 0.041}
PLANTED = ".param planted=0.7m"
PLANTED_FIRST = ".param planted_first={planted}"
PLANTED_EARLY = ".param planted_early={planted}"
WRONG = ".param wrong=-1"
OUTPUT = "boutp outp vss v = {vdd} / 2 * (1 + v(invert) * tanh(1e9 * (v(held) + 3n)))"
FIGURES = ("offset_mv", "resolution_mv", "offset_first_mv", "resolution_first_mv")

# The offset bench's 32 periods, and those that hold the first search's trials. The
# first comparisons of periods 2 and 6 take coarse steps of the later search.
PERIODS = range(32)
FIRST_PERIODS = (19, 22, 25, 28, 31)


def offsets(tmp_path, planted, planted_first=None, planted_early=None, wrong=None):
    """Run the offset stand-in and return its figures; fail on a run that broke off."""
    changes = [(PLANTED, f".param planted={planted}m")]
    if planted_first is not None:
        changes.append((PLANTED_FIRST, f".param planted_first={planted_first}m"))
    if planted_early is not None:
        changes.append((PLANTED_EARLY, f".param planted_early={planted_early}m"))
    if wrong is not None:
        changes.append((WRONG, f".param wrong={wrong}"))
    code, log, figures = run(tmp_path, "offset", changes)
    assert code == 0 and not TROUBLE.search(log), log
    assert len(figures.get("overshoot_pct", [])) == 1, log
    assert all(len(figures.get(name, [])) <= 1 for name in FIGURES), log
    assert ("offset_mv" in figures) == ("resolution_mv" in figures), log
    assert ("offset_first_mv" in figures) == ("resolution_first_mv" in figures), log
    return figures, log


def assert_close(figures, log, name, resolution, planted):
    found, = figures[name]
    bracket, = figures[resolution]
    assert 0 < bracket <= BRACKETS_MV[name], log
    assert abs(found - planted) <= CLOSE_MV[name], log


def assert_close_or_absent(figures, log, name, resolution, planted):
    if name in figures:
        assert_close(figures, log, name, resolution, planted)


@pytest.mark.parametrize("name", ["offset", "noaz", "power", "decision", "kickback", "noise",
                                  "memory"])
def test_standin_ends_with_the_bench(name):
    bench = body(BENCHES / f"{name}.sp")
    assert body(STANDINS / f"{name}_standin.sp")[-len(bench):] == bench


@pytest.mark.parametrize("planted", [0.3, -0.3, 0.8, -0.8, 15.9, -15.9])
def test_offset_searches_find_a_planted_offset(tmp_path, planted):
    figures, log = offsets(tmp_path, planted)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)
    assert_close(figures, log, "offset_first_mv", "resolution_first_mv", planted)


@pytest.mark.parametrize("planted", [0.3, -0.3])
@pytest.mark.parametrize("difference", [0.1, -0.1, 0.2, -0.2])
def test_first_search_finds_a_first_offset_inside_its_window(tmp_path, planted, difference):
    figures, log = offsets(tmp_path, planted, planted_first=planted + difference)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)
    assert_close(figures, log, "offset_first_mv", "resolution_first_mv", planted + difference)


# The first window's outermost trials lie 240 uV from offset_mv's midpoint, not from
# the planted offset, so a first offset 0.24 mV away may fall on either side.
@pytest.mark.parametrize("planted", [0.3, -0.3])
@pytest.mark.parametrize("difference", [0.24, -0.24])
def test_first_offset_at_the_first_window_edge_is_close_or_absent(tmp_path, planted, difference):
    figures, log = offsets(tmp_path, planted, planted_first=planted + difference)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)
    assert_close_or_absent(figures, log, "offset_first_mv", "resolution_first_mv",
                           planted + difference)


@pytest.mark.parametrize("planted", [0.3, -0.3])
@pytest.mark.parametrize("difference", [0.28, -0.28, 1.0, -1.0])
def test_first_offset_beyond_the_first_window_prints_no_first_offset(tmp_path, planted, difference):
    figures, log = offsets(tmp_path, planted, planted_first=planted + difference)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)
    assert "offset_first_mv" not in figures, log


@pytest.mark.parametrize("planted", [0.3, -0.3])
@pytest.mark.parametrize("difference", [0.2, -0.2, 0.35, -0.35])
def test_offset_search_takes_the_trip_point_after_the_full_scale_period(tmp_path, planted,
                                                                        difference):
    figures, log = offsets(tmp_path, planted, planted_early=planted + difference)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)


# The checks of offset_first_mv sit 18.75 uV outside its bracket too, since each of
# its trials follows an auto-zero of its own. With checks 8.75 uV outside, one of
# twelve samples at tt on the extracted layout gave no figure. Its first trial lies
# at offset_mv's midpoint, within 10 uV of the stand-in's trip point, and a wrong
# decision there can leave the figure up to 59 uV off unseen. These cases stay in as
# listed misses.
FIRST_CHECK_MISSES = {(19, 0.3), (19, -0.3), (19, 0.8), (19, -0.8)}


@pytest.mark.parametrize("wrong, planted", [
    pytest.param(wrong, planted, marks=pytest.mark.xfail(
        strict=True, reason="a wrong first step lies inside the checks' tolerance"))
    if (wrong, planted) in FIRST_CHECK_MISSES else (wrong, planted)
    for wrong in FIRST_PERIODS for planted in (0.3, -0.3, 0.8, -0.8)])
def test_a_wrong_first_decision_leaves_each_figure_close_or_absent(tmp_path, planted, wrong):
    figures, log = offsets(tmp_path, planted, wrong=wrong)
    assert_close(figures, log, "offset_mv", "resolution_mv", planted)
    assert_close_or_absent(figures, log, "offset_first_mv", "resolution_first_mv", planted)


# The checks of offset_mv sit 18.75 uV outside its bracket, so that the trip point
# may drift by that much over a conversion, as it does at ss_hot after extraction.
# A wrong decision in the last two fine steps can then leave the figure up to
# 25 uV off unseen, and these cases stay in as listed misses.
CHECK_MISSES = {(13, 0.3), (13, -0.3), (14, 0.8), (14, -0.8)}


@pytest.mark.parametrize("wrong, planted", [
    pytest.param(wrong, planted, marks=pytest.mark.xfail(
        strict=True, reason="a wrong fine step lies inside the checks' tolerance"))
    if (wrong, planted) in CHECK_MISSES else (wrong, planted)
    for wrong in PERIODS if wrong not in FIRST_PERIODS for planted in (0.3, -0.3, 0.8, -0.8)])
def test_a_wrong_later_decision_leaves_each_figure_close_or_absent(tmp_path, planted, wrong):
    figures, log = offsets(tmp_path, planted, wrong=wrong)
    assert_close_or_absent(figures, log, "offset_mv", "resolution_mv", planted)
    assert_close_or_absent(figures, log, "offset_first_mv", "resolution_first_mv", planted)


@pytest.mark.parametrize("planted", [16.5, -16.5])
def test_offset_search_beyond_its_window_prints_no_offset(tmp_path, planted):
    figures, log = offsets(tmp_path, planted)
    assert "offset_mv" not in figures, log


def test_offset_search_without_a_decision_prints_no_offset(tmp_path):
    code, log, figures = run(tmp_path, "offset", [(OUTPUT, "boutp outp vss v = {vdd} / 2")])
    assert code == 0 and not TROUBLE.search(log), log
    assert len(figures.get("overshoot_pct", [])) == 1, log
    assert not set(FIGURES) & set(figures), log


@pytest.mark.parametrize("planted", [0.7, -0.7, 63.8, -63.8])
def test_noaz_search_finds_a_planted_offset(tmp_path, planted):
    code, log, figures = run(tmp_path, "noaz", [(PLANTED, f".param planted={planted}m")])
    assert code == 0 and not TROUBLE.search(log), log
    found, = figures["offset_mv"]
    resolution, = figures["resolution_mv"]
    assert resolution == pytest.approx(NOAZ_RESOLUTION_MV)
    assert abs(found - planted) <= resolution / 2


@pytest.mark.parametrize("planted", [64.5, -64.5])
def test_noaz_search_beyond_its_window_prints_no_offset(tmp_path, planted):
    code, log, figures = run(tmp_path, "noaz", [(PLANTED, f".param planted={planted}m")])
    assert code == 0 and not TROUBLE.search(log), log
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
