import pytest

from lovprim.comparator import sizing
from lovprim.comparator.__main__ import main

GOOD = {"bits": 10, "vdd": 3.3, "veff": 0.2, "gamma": 1, "kelvin": 300, "full_scale": 3.0}
HEADER = ",".join(sizing.COLUMNS)
ROWS = [
    "0.5,-0.3,1e-07,20,2e-06,1e-08,1e-15,0.8,0.05,0.6,1",
    "0.8,0,1e-06,10,1e-05,5e-08,1.5e-15,0.8,0.1,,1",
    "1.2,0.4,1e-05,4,4e-05,4e-07,2e-15,0.8,0.3,1.0,1",
]


def write_table(folder, header=HEADER, rows=ROWS):
    path = folder / "nfet_l1_tt.csv"
    path.write_text("\n".join(["# device made up for the test", header, *rows]) + "\n")
    return path


def test_survey_column_of_latch_loads():
    assert [sizing.survey_rounding(value) for value in sizing.survey_column(0.2)] == [
        42, 670, 11000]
    assert sizing.survey_rounding(sizing.survey_column(0.3)[0]) == 68


def test_latch_noise_against_the_formula():
    hand = 4 * 1.380649e-23 * 300 * 0.2 ** 2 / (100e-15 * 1 ** 2) * (1 * 1 / 0.2 + 1)
    assert sizing.latch_noise_squared(100e-15, 1, 0.2, 1, 300) == pytest.approx(hand, rel=1e-9)


def test_least_latch_load_holds_a_tenth_of_an_lsb_squared():
    load = sizing.least_latch_load(**GOOD)
    allowed = 0.1 * (3.0 / 2 ** 10) ** 2
    assert sizing.latch_noise_squared(load, 3.3, 0.2, 1, 300) == pytest.approx(allowed, rel=1e-9)


@pytest.mark.parametrize("name", list(GOOD))
@pytest.mark.parametrize("value", [0, -1, True, "1"])
def test_least_latch_load_refuses_a_bad_argument(name, value):
    with pytest.raises(ValueError, match=f"{name} must be a number above zero"):
        sizing.least_latch_load(**{**GOOD, name: value})


def test_table_interpolates_in_log_density(tmp_path):
    table = sizing.Table(write_table(tmp_path))
    assert table.at("gm_id", 1e-6) == pytest.approx(10)
    assert table.at("gm_id", 10 ** -6.5) == pytest.approx(15)
    assert table.at("gamma", 1e-6) == pytest.approx(0.8)
    with pytest.raises(sizing.SizingError, match="outside the table"):
        table.at("gm_id", 1e-8)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the table"):
        sizing.Table(tmp_path / "absent.csv")


@pytest.mark.parametrize("header, rows, message", [
    (HEADER.replace("vgs,vov", "vov,vgs"), ROWS, "does not start with the columns"),
    (HEADER, [ROWS[0], ROWS[1].rsplit(",", 1)[0], ROWS[2]], "has 10 fields"),
    (HEADER, [ROWS[0], ROWS[1].replace(",10,", ",ten,"), ROWS[2]], "not a number"),
    (HEADER, [ROWS[0], ROWS[1].replace(",10,", ",,"), ROWS[2]], "lacks a value"),
    (HEADER, [ROWS[0], ROWS[2], ROWS[1]], "does not rise"),
    (HEADER, [ROWS[0], ROWS[1].replace(",10,", ",nan,"), ROWS[2]], "not finite"),
], ids=["header", "short", "word", "empty", "order", "nan"])
def test_garbled_table_fails(tmp_path, header, rows, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Table(write_table(tmp_path, header, rows))


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the coefficients"),
    ("[nfet_g5v0d10v5.avt\nvalue = 11.9\n", "garbled"),
    ("[nfet_g5v0d10v5.avt]\nvalue = 11.9\n", "garbled"),
])
def test_bad_coefficients_fail(tmp_path, text, message):
    path = tmp_path / "coefficients.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_coefficients(path)


def test_committed_coefficients_load():
    avt = sizing.load_coefficients()
    assert avt["nfet"] == pytest.approx(11.9e-3, abs=0.05e-3)
    assert avt["pfet"] == pytest.approx(18.4e-3, abs=0.05e-3)


def test_sizing_meets_the_budgets_at_every_corner():
    comparator, results = sizing.size()
    assert (comparator.pair_fingers, comparator.capacitor_side) == (8, 5.35)
    assert [result["corner"] for result in results] == list(sizing.KELVIN)
    budgets = sizing.Budgets()
    for result in results:
        assert result["noise_input"] * 1e3 <= sizing.MARGIN * budgets.noise_mv
        assert result["offset_input"] * 1e3 <= budgets.offset_sigma_mv


@pytest.mark.parametrize("budgets, message", [
    (sizing.Budgets(noise_mv=0.05), "0.05 mV noise"),
    (sizing.Budgets(current_ua=40), "40 uA budget"),
])
def test_impossible_budget_fails(budgets, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size(budgets)


def fake_corners(monkeypatch, noise_mv, offset_mv):
    """Make analyse give the corners these input noise and offset figures, in order."""
    figures = dict(zip(sizing.KELVIN, zip(noise_mv, offset_mv)))

    def analyse(comparator, corner, tables, avt):
        noise, offset = figures[corner]
        return {"corner": corner, "noise_input": noise * 1e-3, "offset_input": offset * 1e-3}

    monkeypatch.setattr(sizing, "analyse", analyse)


@pytest.mark.parametrize("noise_mv, offset_mv", [
    ((0.5, 0.3, 0.3), (0.3, 0.3, 0.3)),
    ((0.3, 0.3, 0.5), (0.3, 0.3, 0.3)),
    ((0.3, 0.3, 0.3), (0.7, 0.3, 0.3)),
    ((0.3, 0.3, 0.3), (0.3, 0.3, 0.7)),
])
def test_one_failing_corner_fails_in_any_place(monkeypatch, noise_mv, offset_mv):
    fake_corners(monkeypatch, noise_mv, offset_mv)
    with pytest.raises(sizing.SizingError, match="meets the budgets"):
        sizing.size(tables={}, avt={})


def test_noise_limit_is_sharp(monkeypatch):
    limit = sizing.MARGIN * sizing.Budgets().noise_mv
    fake_corners(monkeypatch, (0.3, limit + 1e-6, 0.3), (0.3, 0.3, 0.3))
    with pytest.raises(sizing.SizingError, match="meets the budgets"):
        sizing.size(tables={}, avt={})

    fake_corners(monkeypatch, (0.3, limit - 1e-6, 0.3), (0.3, 0.3, 0.3))
    comparator, _ = sizing.size(tables={}, avt={})
    assert (comparator.pair_fingers, comparator.capacitor_side) == (2, 2)


def test_size_command_prints_the_corners(capsys):
    assert main(["size"]) == 0
    rows = capsys.readouterr().out.splitlines()
    for corner in sizing.KELVIN:
        assert len([row for row in rows if row.split()[:1] == [corner]]) == 2


def test_size_command_reports_a_sizing_error(monkeypatch, capsys):
    def size():
        raise sizing.SizingError("no pair meets the budgets")

    monkeypatch.setattr(sizing, "size", size)
    assert main(["size"]) == 2
    assert "sizing: error: no pair meets the budgets" in capsys.readouterr().err
