import pytest

from test_benches import TROUBLE, run_standin

# steps of the bench, in volts
SIZES = {"full": 1.5, "step": 93.75e-3, "small": 2.9297e-3}
# window of plus and minus 1 mV about the first search's end, searched in four rounds
RESOLUTION_UV = 125


def run(tmp_path, changes=()):
    return run_standin(tmp_path, "memory", changes)


def planted(trip="0.15m", pull="0.3m", memory="0"):
    return [(".param trip=0.15m", f".param trip={trip}"), (".param pull=0.3m", f".param pull={pull}"),
            (".param memory=0", f".param memory={memory}")]


def volts(text):
    return float(text[:-1]) * 1e-3 if text.endswith("m") else float(text)


# Each planted trip point lies at least 10 uV from the trial levels, multiples of
# 62.5 uV, so that the stand-in decides every trial.
@pytest.mark.parametrize("pull, memory", [("0.3m", "0"), ("-0.3m", "0"), ("0.11m", "1e-4"),
                                          ("-0.11m", "-1e-4")])
def test_pull_of_each_size_within_the_resolution(tmp_path, pull, memory):
    code, log, figures = run(tmp_path, planted(pull=pull, memory=memory))
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["resolution_uv"] == [pytest.approx(RESOLUTION_UV)]
    for name, size in SIZES.items():
        shift = volts(pull) + float(memory) * size
        found, = figures[f"pull_{name}_uv"]
        assert abs(found - shift * 1e6) <= RESOLUTION_UV / 2, (name, found, log)
        after_one, = figures[f"trip_{name}_one_uv"]
        after_zero, = figures[f"trip_{name}_zero_uv"]
        assert abs(after_one - (0.15e-3 - shift) * 1e6) <= RESOLUTION_UV / 2, name
        assert abs(after_zero - (0.15e-3 + shift) * 1e6) <= RESOLUTION_UV / 2, name


# A memory of m shifts the full-scale trip points by 1.5 m and the others by less
# than 60 uV, and the first search ends within 125 uV of the trip point of 0.15 mV,
# at 0.132 mV. The last trials lie 0.875 mV from where the first search ends.
@pytest.mark.parametrize("memory", ["5.5e-4", "-5.5e-4"])
def test_full_scale_trip_points_just_inside_the_window(tmp_path, memory):
    code, log, figures = run(tmp_path, planted(pull="0", memory=memory))
    assert code == 0 and not TROUBLE.search(log), log
    shift = float(memory) * SIZES["full"]
    assert abs(figures["pull_full_uv"][0] - shift * 1e6) <= RESOLUTION_UV / 2, log
    assert abs(figures["centre_uv"][0] - 150) <= 125


@pytest.mark.parametrize("memory", ["6.1e-4", "-6.1e-4"])
def test_full_scale_trip_points_past_the_window_print_no_pull_of_their_size(tmp_path, memory):
    code, log, figures = run(tmp_path, planted(pull="0", memory=memory))
    assert code == 0 and not TROUBLE.search(log), log
    assert "pull_full_uv" not in figures, log
    for name in ("step", "small"):
        shift = float(memory) * SIZES[name]
        assert abs(figures[f"pull_{name}_uv"][0] - shift * 1e6) <= RESOLUTION_UV / 2, log


# The first search reaches 3.875 mV, and the trials 0.875 mV beyond.
@pytest.mark.parametrize("trip", ["4.7m", "-4.7m"])
def test_trip_point_just_inside_the_reach(tmp_path, trip):
    code, log, figures = run(tmp_path, planted(trip=trip, pull="0"))
    assert code == 0 and not TROUBLE.search(log), log
    for name in SIZES:
        assert abs(figures[f"pull_{name}_uv"][0]) <= RESOLUTION_UV / 2, log
        assert abs(figures[f"trip_{name}_one_uv"][0] - volts(trip) * 1e6) <= RESOLUTION_UV / 2


@pytest.mark.parametrize("trip", ["4.8m", "-4.8m"])
def test_trip_point_past_the_reach_prints_no_pull(tmp_path, trip):
    _, log, figures = run(tmp_path, planted(trip=trip, pull="0"))
    for name in SIZES:
        assert f"pull_{name}_uv" not in figures, log


@pytest.mark.parametrize("change", [
    ("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e6 * v(held)))", "boutp outp vss v = {vdd} / 2"),
    ("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e6 * v(held)))",
     "boutp outp vss v = {vdd} / 2 * (1 - tanh(1e6 * v(held)))"),
], ids=["never decides", "decides the wrong way"])
def test_comparator_without_its_decisions_prints_no_pull(tmp_path, change):
    _, log, figures = run(tmp_path, [change])
    for name in SIZES:
        assert f"pull_{name}_uv" not in figures, log
