import pytest

import measure

DECK = "title\nxdut a b comparator\n.option reltol=1e-4\n\n.control\ntran 2n 2080n\n.endc\n.end\n"


def log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def row(run, value, error=""):
    return {"bench": "offset", "run": run, "offset_mv": value, "error": error}


def test_option_follows_reltol():
    assert ".option reltol=1e-4\n.option klu\n" in measure.SETTINGS["klu"](DECK)


@pytest.mark.parametrize("deck", [DECK.replace(".option reltol=1e-4\n", ""), DECK + ".option reltol=1e-4\n"])
def test_option_needs_one_reltol_line(deck):
    with pytest.raises(measure.MeasureError):
        measure.SETTINGS["klu"](deck)


def test_tran_keeps_stop_time():
    assert "tran 2n 2080n 0 5n\n" in measure.SETTINGS["tmax_5n"](DECK)
    assert "tran 4n 2080n\n" in measure.SETTINGS["step_4n"](DECK)


@pytest.mark.parametrize("deck", [DECK.replace("tran 2n 2080n\n", ""), DECK.replace(".endc", "tran 1n 10n\n.endc")])
def test_tran_needs_one_line(deck):
    with pytest.raises(measure.MeasureError):
        measure.SETTINGS["tmax_5n"](deck)


def test_reference_reads_figure(tmp_path):
    folder = log(tmp_path / "tt_sample_1", "trial = 1e-3\noffset_mv = 5.0781300000e-01\n")
    assert measure.reference(folder, "offset") == {"offset_mv": "5.0781300000e-01"}


@pytest.mark.parametrize("text", ["resolution_mv = 1.5625e-02\n", "offset_mv = 0.5\noffset_mv = 0.6\n",
                                  "offset_mv 0.5\n"])
def test_reference_needs_one_figure(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.reference(log(tmp_path / "tt_sample_1", text), "offset")


def test_failure():
    assert measure.failure("offset_mv = 0.5\n", 0) == ""
    assert measure.failure("offset_mv = 0.5\n", 1) == "ngspice exited with 1"
    assert measure.failure("Error: Noise simulation is not (yet) supported\n", 0).startswith("Error")


@pytest.mark.parametrize("values", [("0.52", "0.49"), ("0.49", "0.52")])
def test_largest_change_in_either_order(values):
    reference = {("offset", "a"): {"offset_mv": "0.5"}, ("offset", "b"): {"offset_mv": "0.5"}}
    rows = [row("a", values[0]), row("b", values[1])]
    assert measure.largest_change(rows, reference) == pytest.approx(0.02)


@pytest.mark.parametrize("bad", [row("a", ""), row("a", "0.5 0.5"), row("a", "0.5", "ngspice exited with 1")])
def test_largest_change_needs_every_figure(bad):
    reference = {("offset", "a"): {"offset_mv": "0.5"}}
    assert measure.largest_change([bad], reference) is None


def test_recorded_needs_runs(tmp_path):
    (tmp_path / "runs.csv").write_text("setting,bench,corner,run\n")
    with pytest.raises(measure.MeasureError):
        measure.recorded(tmp_path)
    (tmp_path / "runs.csv").unlink()
    with pytest.raises(OSError):
        measure.recorded(tmp_path)


def test_decided_otherwise_past_one_microvolt():
    reference = {("offset", name): {"offset_mv": "0.5"} for name in "abcd"}
    rows = [row("a", "0.5009"), row("b", "0.4989"), row("c", "0.5011"), row("d", "")]
    assert measure.decided_otherwise(rows, reference) == 3
