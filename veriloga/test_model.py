import csv
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "studies" / "decision_sweep"))
from test_benches import BENCHES, TROUBLE, simulate  # noqa: E402
import generate as sweep  # noqa: E402

OSDI = ROOT / "build" / "comparator.osdi"
WRAPPER = ROOT / "veriloga" / "comparator.spice"
SWEEP = ROOT / "studies" / "decision_sweep" / "decision.csv"
VALUES = Path(os.environ.get("COMPARATOR_VALUES",
                             ROOT / "build" / "signoff" / "comparator" / "spec" / "values.csv"))
MODEL_LINE = "nmodel vdd vss noisy inn ibias az clk outp outn comparator_model offset={offset}"
OVERSHOOT = ("* overshoot of the gates' difference", "print overshoot_pct\n")
NOISE_DECK = """comparator model input noise, static comparison case
.include model.spice
xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 3.3
ibias vdd ibias 5u
vaz az 0 0
vclk clk 0 0
vcommon common 0 1.65
vinput inp common dc 0 ac 1
vinn inn common 0
.control
* Take the operating point first: without it ngspice's .noise of an OSDI device
* gave no noise.
op
noise v(xdut.noisy, inn) vinput dec 1 1meg 10meg
let density_nv = 1e9 * inoise_total / sqrt(9meg)
print density_nv
.endc
.end
"""


class ReferenceError(Exception):
    pass


def read_values(path):
    """The figures of a sign-off run's values.csv by (row, where)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReferenceError(f"{path}: {error.strerror}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ReferenceError(f"{path}: no header row,where,value")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) < 3:
            raise ReferenceError(f"{path}, line {number}: {len(row)} fields")
        try:
            values[(row[0], row[1])] = float(row[2])
        except ValueError:
            raise ReferenceError(f"{path}, line {number}: {row[2]!r} is not a number") from None
    return values


def figure(values, row, where="tt"):
    if (row, where) not in values:
        raise ReferenceError(f"no figure of {row} at {where}")
    return values[(row, where)]


def read_sweep(path):
    """The transistor-level delay by overdrive in mV from the decision sweep's file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReferenceError(f"{path}: {error.strerror}") from None
    rows = list(csv.reader(line for line in text.splitlines() if not line.startswith("#")))
    if not rows or rows[0][:1] != ["overdrive_mv"] or "delay_ns" not in rows[0]:
        raise ReferenceError(f"{path}: no header with overdrive_mv and delay_ns")
    column = rows[0].index("delay_ns")
    delays = {}
    for row in rows[1:]:
        try:
            delays[float(row[0])] = float(row[column])
        except (ValueError, IndexError):
            raise ReferenceError(f"{path}: unread row {row}") from None
    return delays


def within(model, reference, fraction):
    return abs(model - reference) <= fraction * abs(reference)


@pytest.fixture(scope="module")
def values():
    try:
        return read_values(VALUES)
    except ReferenceError as error:
        pytest.fail(str(error))


@pytest.fixture
def folder(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"no {OSDI}; make builds it with openvaf")
    shutil.copy(OSDI, tmp_path)
    shutil.copy(WRAPPER, tmp_path / "model.spice")
    return tmp_path


def run_bench(folder, name, text=None, offset=None):
    """Run a bench on the model as sign-off runs it on the cell, and return its figures."""
    if offset is not None:
        wrapper = (folder / "model.spice").read_text()
        assert wrapper.count(MODEL_LINE) == 1
        line = MODEL_LINE.replace("{offset}", offset)
        (folder / "model.spice").write_text(wrapper.replace(MODEL_LINE, line))
    lines = (text if text is not None else (BENCHES / f"{name}.sp").read_text()).splitlines()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=3.3", ".include model.spice", *lines[1:]]) + "\n")
    code, log, figures = simulate(deck, folder)
    assert code == 0 and not TROUBLE.search(log), log
    return figures


def test_decision_time_at_1_mv_within_ten_percent(folder, values):
    model, = run_bench(folder, "decision")["delay_ns"]
    assert within(model, figure(values, "decision_time"), 0.1), model


def test_decision_time_at_10_mv_within_ten_percent(folder):
    deck = sweep.with_overdrive((BENCHES / "decision.sp").read_text(), 10)
    model, = run_bench(folder, "decision", deck)["delay_ns"]
    reference = read_sweep(SWEEP)[10.0]
    assert within(model, reference, 0.1), (model, reference)


def test_supply_current_within_five_percent(folder, values):
    model, = run_bench(folder, "power")["current_ua"]
    assert within(model, figure(values, "supply_current"), 0.05), model


@pytest.mark.parametrize("planted", [0.5, -0.5])
def test_offset_search_finds_a_planted_offset(folder, planted):
    text = (BENCHES / "offset.sp").read_text()
    start, end = text.find(OVERSHOOT[0]), text.find(OVERSHOOT[1])
    assert 0 <= start < end, "no overshoot block in the offset bench"
    # the model has no gates to probe, so the bench runs without its overshoot figure
    text = text[:start] + text[end + len(OVERSHOOT[1]):]
    found, = run_bench(folder, "offset", text, offset=f"{planted}m")["offset_mv"]
    assert abs(found - planted) <= 0.02, found


def test_noise_density_within_ten_percent(folder, values):
    (folder / "noise.sp").write_text(NOISE_DECK)
    code, log, figures = simulate(folder / "noise.sp", folder)
    assert code == 0 and not TROUBLE.search(log), log
    model, = figures["density_nv"]
    assert within(model, figure(values, "noise_density"), 0.1), model


@pytest.mark.parametrize("model, reference, fraction, inside", [
    (1.099, 1.0, 0.1, True), (1.101, 1.0, 0.1, False),
    (0.901, 1.0, 0.1, True), (0.899, 1.0, 0.1, False),
    (52.3, 55.0, 0.05, True), (52.2, 55.0, 0.05, False),
])
def test_tolerance_just_inside_and_just_past(model, reference, fraction, inside):
    assert within(model, reference, fraction) == inside


@pytest.mark.parametrize("text", [
    "",
    "name,where,value,unit,netlist\ndecision_time,tt,1.7,ns,layout\n",
    "row,where,value,unit,netlist\ndecision_time,tt,fast,ns,layout\n",
    "row,where,value,unit,netlist\ndecision_time,tt\n",
], ids=["empty", "wrong header", "garbled value", "short row"])
def test_garbled_values_are_refused(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReferenceError):
        read_values(path)


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(ReferenceError):
        read_values(tmp_path / "values.csv")


def test_missing_row_is_refused():
    with pytest.raises(ReferenceError):
        figure({("supply_current", "tt"): 55.0}, "decision_time")


def test_sweep_is_read_and_garbled_sweep_refused(tmp_path):
    path = tmp_path / "decision.csv"
    path.write_text("# comment\noverdrive_mv,trip_mv,delay_ns\n1,0.1,1.7\n10,0.1,1.6\n")
    assert read_sweep(path) == {1.0: 1.7, 10.0: 1.6}
    path.write_text("overdrive_mv,delay_ns\n1,slow\n")
    with pytest.raises(ReferenceError):
        read_sweep(path)
    with pytest.raises(ReferenceError):
        read_sweep(tmp_path / "missing.csv")
