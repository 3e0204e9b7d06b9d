import pytest

import generate

CENTRE = 0.1e-3


def planted(trip, decisions=None):
    def decide(trial):
        if decisions is not None:
            decisions.append(trial)
        return trial > trip
    return decide


def log(trial=0.25e-3, outp="3.300001e+00", outn="2.333521e-06"):
    return (f"trial               =  {trial:.6e}\nsupply              =  3.300000e+00\n"
            f"outp_late           =  {outp}\noutn_late           =  {outn}\n")


@pytest.mark.parametrize("trip", [CENTRE, CENTRE + 0.7e-3, CENTRE - 1.93e-3, CENTRE + 1.99e-3 - generate.BRACKET])
def test_planted_trip_point_is_bracketed(trip):
    decisions = []
    low, high = generate.bisect(planted(trip, decisions), CENTRE)
    assert low <= trip <= high
    assert high - low <= generate.BRACKET
    assert len(decisions) == 10


@pytest.mark.parametrize("trip", [CENTRE + generate.WINDOW + 1e-6, CENTRE - generate.WINDOW - 1e-6])
def test_trip_point_just_outside_window_raises(trip):
    with pytest.raises(generate.Failure, match="edge of its window"):
        generate.bisect(planted(trip), CENTRE)


@pytest.mark.parametrize("shift", [0.3e-6, -0.3e-6])
def test_unequal_bracket_ends_in_either_order(shift):
    trip = CENTRE + shift
    low, high = generate.bisect(planted(trip), CENTRE)
    assert low <= trip <= high
    assert high - low <= generate.BRACKET
    nearer = low if shift > 0 else high
    assert nearer == pytest.approx(CENTRE, abs=1e-12)
    assert abs(trip - nearer) == pytest.approx(0.3e-6)


def test_decision_reads_both_outputs():
    assert generate.decision(log(), 0.25e-3, "log") is True
    assert generate.decision(log(outp="2.3e-06", outn="3.3e+00"), 0.25e-3, "log") is False


@pytest.mark.parametrize("text, message", [
    (log(outp="3.3e+00V"), "not a number"),
    (log().replace("outn_late", "outn"), "outn_late printed 0 times"),
    (log() + "outp_late           =  3.300001e+00\n", "outp_late printed 2 times"),
    (log(outp="1.65e+00", outn="1.65e+00"), "no decision"),
    (log(trial=0.26e-3), "not the trial"),
    ("Error: unknown subckt: comparator\n" + log(), "ngspice reported an error"),
    ("", "trial printed 0 times"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(generate.Failure, match=message):
        generate.decision(text, 0.25e-3, "log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(generate.Failure, match="No such file"):
        generate.read(tmp_path / "run.log")


@pytest.mark.parametrize("text", ["offset_mv = 0.5\n", "offset_mv = 0.5\noffset_first_mv = 0.4\noffset_mv = 0.5\n",
                                  "offset_mv = 0.5\noffset_first_mv = -\n"])
def test_bench_figure_missing_twice_or_garbled_fails(text):
    with pytest.raises(generate.Failure):
        generate.figures(text, ("offset_mv", "offset_first_mv"), "run.log")


def test_operating_point_stops_at_end_of_table():
    text = ("Initial Transient Solution\n--------------------------\n\nNode    Voltage\n----    -------\n"
            "xdut.ga    2.0329\nxdut.gb    2.0286\nvvdd#branch    -3.3e-05\n\n\n"
            "xdut.ga    1.0\n")
    assert generate.operating_point(text, "log") == {"xdut.ga": 2.0329, "xdut.gb": 2.0286}
    with pytest.raises(generate.Failure, match="no operating point"):
        generate.operating_point("No. of Data Rows : 2539\n", "log")
