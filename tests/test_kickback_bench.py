import pytest

from test_benches import TROUBLE, run_standin

EXCURSIONS = ("inp_rise", "inp_fall", "inn_rise", "inn_fall")
DEFAULTS = {"inp_rise": 3, "inp_fall": 5, "inn_rise": 4, "inn_fall": 2}


def run(tmp_path, excursions=None, changes=()):
    replaced = [(f".param {name}={DEFAULTS[name]}m", f".param {name}={value}m")
                for name, value in (excursions or {}).items()]
    return run_standin(tmp_path, "kickback", [*replaced, *changes])


@pytest.mark.parametrize("excursions, peak", [
    ({"inp_rise": 4.5, "inp_fall": 3, "inn_rise": 1, "inn_fall": 2}, 4.5),
    ({"inp_rise": 3, "inp_fall": 4.5, "inn_rise": 1, "inn_fall": 2}, 4.5),
    ({"inp_rise": 1, "inp_fall": 2, "inn_rise": 4.5, "inn_fall": 3}, 4.5),
    ({"inp_rise": 1, "inp_fall": 2, "inn_rise": 3, "inn_fall": 4.5}, 4.5),
])
def test_peak_is_the_greater_excursion_of_either_sense_at_either_input(tmp_path, excursions,
                                                                      peak):
    code, log, figures = run(tmp_path, excursions)
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["kickback_mv"] == [pytest.approx(peak, abs=1e-6)]


@pytest.mark.parametrize("silent, peak", [("inp", 4), ("inn", 5)])
def test_input_without_excursions_leaves_the_other_inputs_peak(tmp_path, silent, peak):
    code, log, figures = run(tmp_path, {f"{silent}_rise": 0, f"{silent}_fall": 0})
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["kickback_mv"] == [pytest.approx(peak, abs=1e-6)]


def test_startup_kick_in_the_first_conversion_is_left_out(tmp_path):
    code, log, figures = run(tmp_path, {name: 0 for name in EXCURSIONS})
    assert code == 0 and not TROUBLE.search(log), log
    assert figures["kickback_mv"] == [pytest.approx(0, abs=1e-6)]


@pytest.mark.parametrize("stop", ["1500n", "1990n"])
def test_transient_that_stops_early_prints_no_figure(tmp_path, stop):
    _, log, figures = run(tmp_path, changes=[("tran 1n 2000n", f"tran 1n {stop}")])
    assert "kickback_mv" not in figures, log


def test_failed_measure_prints_no_figure(tmp_path):
    _, log, figures = run(tmp_path, changes=[
        ("meas tran peakn max deviationn", "meas tran peakn when deviationn=1")])
    assert "kickback_mv" not in figures, log
