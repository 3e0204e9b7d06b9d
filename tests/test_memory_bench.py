import pytest

from test_benches import TROUBLE, run_standin

# steps of the bench, in volts
SIZES = {"full": 1.5, "step": 93.75e-3, "small": 2.9297e-3}
# window of plus and minus 1 mV searched in four rounds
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


# The last trials of a search lie 0.875 mV from the middle of the window.
@pytest.mark.parametrize("trip", ["0.85m", "-0.85m"])
def test_trip_point_just_inside_the_window(tmp_path, trip):
    code, log, figures = run(tmp_path, planted(trip=trip, pull="0"))
    assert code == 0 and not TROUBLE.search(log), log
    for name in SIZES:
        assert abs(figures[f"pull_{name}_uv"][0]) <= RESOLUTION_UV / 2, log


@pytest.mark.parametrize("trip", ["0.9m", "-0.9m"])
def test_trip_point_past_the_window_prints_no_pull(tmp_path, trip):
    _, log, figures = run(tmp_path, planted(trip=trip, pull="0"))
    for name in SIZES:
        assert f"pull_{name}_uv" not in figures, log


# a pull of 0.8 mV puts the trip point after a 1 inside the window and after a 0 past it
def test_one_sign_past_the_window_prints_no_pull(tmp_path):
    _, log, figures = run(tmp_path, planted(trip="0.15m", pull="0.8m"))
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
