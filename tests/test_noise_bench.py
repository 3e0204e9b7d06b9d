import math
import random
import shutil
import subprocess
import sys

import pytest

from lovprim.comparator import sizing
from test_benches import BENCHES, ROOT, TROUBLE, run_standin, simulate
from test_comparator import folder  # noqa: F401

sys.path.insert(0, str(BENCHES))
import noise_fit  # noqa: E402
import noise_samples  # noqa: E402

FIT = BENCHES / "noise_fit.py"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SAMPLE = 0.9999e-9
SHARE = 0.8
GATE = 250e-15
# the stand-in's output pole and the decision's tracking, in seconds
POLES = (2e-9, 1e-9)
# the bench's trial offsets, a SAR step of 1 LSB and the stand-in's trip point, in volts
OFFSETS = (20e-6, -50e-6, 100e-6, -20e-6, 50e-6, -100e-6)
LSB = 2.9297e-3
TRIP = 0.15e-3
# a transient of 40 us and the count of its trials, five in each conversion after
# the first, less one so that both sides hold equal numbers
LONG = [("tran 1n 7750.5n", "tran 1n 40000.5n"), ("while index lt 34", "while index lt 194")]
LONG_SAMPLES = 40010


def write_samples(folder, count=noise_samples.COUNT):
    (folder / "benches").mkdir(exist_ok=True)
    noise_samples.write(folder / "benches" / "noise_samples.spice", count)


def run(tmp_path, changes=(), count=noise_samples.COUNT):
    write_samples(tmp_path, count)
    code, log, figures = run_standin(tmp_path, "noise", changes)
    (tmp_path / "run.log").write_text(log)
    return code, log, figures


def fitted(log_path):
    result = subprocess.run([sys.executable, str(FIT), str(log_path)], capture_output=True,
                            text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, result.stdout + result.stderr, figures


def bandwidth():
    """Noise bandwidth of the stand-in's two poles behind linearly interpolated samples 0.9999 ns apart."""
    total = 0.0
    step = 0.25e6
    for index in range(1, 40000):
        frequency = index * step
        x = math.pi * frequency * SAMPLE
        shaped = (math.sin(x) / x) ** 4
        for pole in POLES:
            shaped /= 1 + (2 * math.pi * frequency * pole) ** 2
        total += shaped * step
    return total


@pytest.mark.parametrize("pull", ["0", "0.15m", "-0.15m"])
def test_fit_finds_the_standin_noise_and_pull_within_their_standard_errors(tmp_path, pull):
    code, log, figures = run(tmp_path, [*LONG, (".param pull=0", f".param pull={pull}")],
                             LONG_SAMPLES)
    assert code == 0 and not TROUBLE.search(log), log
    density = math.sqrt(4 * BOLTZMANN * KELVIN * 10e3) / SHARE
    assert figures["density_nv"] == [pytest.approx(density * 1e9, rel=0.01)]
    code, output, fit = fitted(tmp_path / "run.log")
    assert code == 0, output
    sigma = density * math.sqrt(bandwidth()) * 1e3
    planted = float(pull.replace("m", "")) if pull != "0" else 0.0
    assert fit["comparisons"] == 194
    assert fit["after_one"] == fit["after_zero"] == 97

    # the figures of 194 decisions spread with tails a little wider than their
    # standard errors give, so hold each within four
    assert abs(fit["comparison_mv"] - sigma) <= 4 * fit["comparison_error_mv"], output
    assert abs(fit["pull_mv"] - planted) <= 4 * fit["pull_error_mv"], output
    assert abs(fit["spread_mv"] - math.hypot(sigma, planted)) <= 4 * fit["spread_error_mv"], output
    assert fit["spread_error_mv"] < 0.25 * math.hypot(sigma, planted)
    assert fit["trip_mv"] == pytest.approx(TRIP * 1e3, abs=4 * fit["trip_error_mv"])
    assert fit["noise_mv"] == pytest.approx(math.hypot(figures["sampled_mv"][0], fit["spread_mv"]),
                                            rel=1e-4)


def drawn(sigma, pull, pairs, seed):
    """Decisions of the bench's search and pairs on a trip point of 0.15 mV with
    Gaussian noise, moved toward the previous decision by pull."""
    draw = random.Random(seed)
    previous = 0

    def decide(level):
        nonlocal previous
        previous = int(level + draw.gauss(0, sigma) > TRIP - pull * (2 * previous - 1))
        return previous

    level = 0.0
    for step in range(5):
        decide(level + (1 - 2 * (step % 2)) * LSB)
        level -= 8e-3 / 2 ** step * (2 * decide(level) - 1)
    levels = [level, level]
    trials = []
    for pair in range(pairs):
        side, order = pair % 2, pair // 2
        before = decide(levels[side] + (1 - 2 * side) * LSB)
        level = levels[side] + OFFSETS[order % len(OFFSETS)]
        decision = decide(level)
        trials.append((level, decision, before))
        levels[side] -= max(25e-6, 0.5e-3 / 2 ** order) * (2 * decision - 1)
    return trials


# Over seeds 0 to 199 the spread's error has a mean of -0.10 to -0.54 and a spread
# of 0.96 to 1.13 standard errors in these cases, and the pull's and the trip
# point's errors a spread of 0.95 to 1.16. Seed 1 lies within 1.94 in every case.
@pytest.mark.parametrize("sigma, pull", [
    (0.06e-3, 0.0),
    (0.13e-3, 0.0),
    (0.13e-3, 0.3e-3),
    (0.13e-3, -0.3e-3),
    (0.3e-3, -0.3e-3),
])
def test_fit_of_drawn_decisions_within_two_standard_errors(sigma, pull):
    result = noise_fit.fit(drawn(sigma, pull, 400, seed=1))
    assert abs(result["spread"] - math.hypot(sigma, pull)) <= 2 * result["spread_error"]
    assert abs(result["pull"] - pull) <= 2 * result["pull_error"]
    assert abs(result["trip"] - TRIP) <= 2 * result["trip_error"]


@pytest.mark.parametrize("heating, greater", [(0, "sampled_hand_mv"), (600, "sampled_noise_mv")])
def test_sampled_part_is_the_greater_of_noise_and_hand_value(tmp_path, heating, greater):
    code, log, figures = run(tmp_path, [(".param heating=0", f".param heating={heating}")])
    assert code == 0 and not TROUBLE.search(log), log
    noise = math.sqrt(2 * BOLTZMANN * (KELVIN + heating) / GATE) / SHARE * 1e3
    hand = math.sqrt(2 * 1.5 * BOLTZMANN * KELVIN / GATE) / SHARE * 1e3

    # the auto-zero .noise runs from 1 MHz, below which 1% of the 64 MHz pole's power lies
    assert figures["sampled_noise_mv"] == [pytest.approx(noise, rel=0.01)]
    assert figures["sampled_hand_mv"] == [pytest.approx(hand, rel=0.002)]
    assert figures["share"] == [pytest.approx(SHARE, rel=0.002)]
    assert figures["capacitance_ff"] == [pytest.approx(GATE * 1e15, rel=0.002)]
    assert figures["sampled_mv"] == figures[greater]


def test_agreement_of_the_standin(tmp_path):
    code, log, figures = run(tmp_path)
    assert code == 0 and not TROUBLE.search(log), log
    assert len(figures["agreement"]) == 1
    assert 0.8 <= figures["agreement"][0] <= 1.25


def test_committed_samples_are_the_generator_output(tmp_path):
    noise_samples.write(tmp_path / "noise_samples.spice")
    committed = (BENCHES / "noise_samples.spice").read_text()
    assert (tmp_path / "noise_samples.spice").read_text() == committed


def test_missing_samples_give_no_figure(tmp_path):
    code, log, figures = run_standin(tmp_path, "noise")
    assert code != 0 or TROUBLE.search(log), log
    assert "density_nv" not in figures and "agreement" not in figures, log


def test_two_runs_repeat_their_trials(tmp_path):
    trials = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        code, log, _ = run(folder)
        assert code == 0 and not TROUBLE.search(log), log
        trials.append([line for line in log.splitlines() if line.startswith("trial ")])
    assert len(trials[0]) == 34
    assert trials[0] == trials[1]


@pytest.mark.parametrize("changes", [
    [("rnoisea noisea vss 10k dtemp={heating}", "rnoisea noisea vss -10k"),
     ("rnoiseb noiseb vss 10k dtemp={heating}", "rnoiseb noiseb vss -10k")],
    [("rnoise noise vss 10k", "rnoise noise vss -10k")],
], ids=["negative sampled noise", "negative comparison noise"])
def test_missing_noise_result_gives_no_figure(tmp_path, changes):
    _, log, figures = run(tmp_path, changes)
    for name in ("sampled_mv", "agreement", "density_nv"):
        assert name not in figures, log
    code, output, fit = fitted(tmp_path / "run.log")
    assert code != 0 and "noise_mv" not in fit, output


def write_log(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def two_levels(sigma_mv, pull_mv=0.0, trip_mv=0.0):
    """Trials at two inputs after each previous decision, where a quarter and three
    quarters of the decisions are ones.

    Two levels on each side leave the probit fit no freedom, so it passes through
    all four fractions, and the quartiles lie 0.6745 sigma either side of each
    side's trip point, which lies pull below the middle after a 1 and above it
    after a 0.
    """
    lines = []
    for previous in (1, 0):
        middle = (trip_mv - pull_mv * (2 * previous - 1)) * 1e-3
        level = 0.6744897501960817 * sigma_mv * 1e-3
        lines += [f"trial {middle - level:.9e} {bit} {previous}" for bit in (1, 0, 0, 0)]
        lines += [f"trial {middle + level:.9e} {bit} {previous}" for bit in (1, 1, 0, 1)]
    return lines


@pytest.mark.parametrize("pull", [0.32, -0.32])
def test_noise_is_the_root_sum_of_squares_of_both_parts_and_the_pull(tmp_path, pull):
    path = write_log(tmp_path, ["sampled_mv = 3.000000e-01", *two_levels(0.24, pull, 0.1)])
    code, output, fit = fitted(path)
    assert code == 0, output
    assert fit["comparison_mv"] == pytest.approx(0.24, rel=1e-4)
    assert fit["pull_mv"] == pytest.approx(pull, rel=1e-4)
    assert fit["trip_mv"] == pytest.approx(0.1, rel=1e-4)
    assert fit["spread_mv"] == pytest.approx(0.4, rel=1e-4)
    assert fit["noise_mv"] == pytest.approx(0.5, rel=1e-4)
    assert fit["comparisons"] == 16
    assert fit["after_one"] == fit["after_zero"] == 8


def separated(gap_one, gap_zero):
    """Eight trials after each previous decision, the lowest one gap volts above the
    highest zero; a negative gap overlaps them."""
    lines = []
    for previous, gap in ((1, gap_one), (0, gap_zero)):
        lines += [f"trial {index * 1e-5:.9e} 0 {previous}" for index in range(4)]
        lines += [f"trial {3e-5 + gap + index * 1e-5:.9e} 1 {previous}" for index in range(4)]
    return ["sampled_mv = 3.0e-01", *lines]


@pytest.mark.parametrize("gap_one, gap_zero", [(-1e-7, 1e-7), (1e-7, -1e-7)])
def test_fit_takes_decisions_that_overlap_after_one_sign_only(tmp_path, gap_one, gap_zero):
    code, output, fit = fitted(write_log(tmp_path, separated(gap_one, gap_zero)))
    assert code == 0 and fit["comparison_mv"] > 0, output


@pytest.mark.parametrize("lines", [
    ["sampled_mv = 3.0e-01"],
    ["sampled_mv = nan", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4 1", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4 0.5 1", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4 1 0.5", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial abc 1 0", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4 1 0 1", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} 1 {index % 2}" for index in range(8)]],
    ["sampled_mv = 3.0e-01", *[line for line in two_levels(0.4) if line.endswith(" 1")]],
    ["sampled_mv = 3.0e-01", *[line for line in two_levels(0.4) if line.endswith(" 0")]],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} {int(index < 8)} {index % 2}"
                               for index in range(16)]],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} {previous} {previous}"
                               for index in range(8) for previous in (0, 1)]],
    separated(1e-7, 1e-7),
], ids=["no trials", "garbled sampled part", "trial without previous decision",
        "decision not a bit", "previous decision not a bit", "input not a number",
        "extra field", "all ones", "after a 1 only", "after a 0 only", "falling decisions",
        "decided by the previous decision", "no overlap just past the limit"])
def test_fit_refuses_what_it_cannot_fit(tmp_path, lines):
    code, output, fit = fitted(write_log(tmp_path, lines))
    assert code != 0 and "noise_mv" not in fit, output


def test_fit_refuses_a_missing_log(tmp_path):
    code, output, fit = fitted(tmp_path / "missing.log")
    assert code != 0 and "noise_mv" not in fit, output


def test_noise_against_the_kt_over_c_terms_at_tt(folder):  # noqa: F811
    lines = (BENCHES / "noise.sp").read_text().splitlines()
    deck = folder / "noise.sp"
    deck.write_text("\n".join([lines[0], ".include models.spice", ".param vdd=3.3",
                               ".include comparator.spice", *lines[1:]]) + "\n")
    (folder / "benches").mkdir(exist_ok=True)
    shutil.copy(BENCHES / "noise_samples.spice", folder / "benches")
    code, log, figures = simulate(deck, folder)
    assert code == 0 and not TROUBLE.search(log), log
    (folder / "run.log").write_text(log)
    code, output, fit = fitted(folder / "run.log")
    assert code == 0, output

    # the sizing's 1.5 kT / (Cs + Cp) on each gate, referred to the input
    comparator, _ = sizing.size()
    tables = sizing.load_tables()
    result = sizing.analyse(comparator, "tt", tables, sizing.load_coefficients())
    total = result["sampling"] + result["parasitic"]
    hand = math.sqrt(2 * 1.5 * BOLTZMANN * KELVIN / total) / result["share"] * 1e3
    assert figures["sampled_hand_mv"] == [pytest.approx(hand, rel=0.1)]
    assert 0.8 * hand <= fit["noise_mv"] <= 1.5 * hand


@pytest.mark.parametrize("planted", ["5m", "-5m"])
def test_trials_find_a_trip_point_far_from_zero(tmp_path, planted):
    code, log, _ = run(tmp_path, [(".param planted=0.15m", f".param planted={planted}")])
    assert code == 0 and not TROUBLE.search(log), log
    code, output, fit = fitted(tmp_path / "run.log")
    assert code == 0, output
    expected = float(planted[:-1])
    assert fit["trip_mv"] == pytest.approx(expected, abs=4 * fit["trip_error_mv"] + 0.05)


# Each side moves 0.94 mV from the search's end in its first four trials and 25 uV
# in each later one, 1.26 mV over its 17 trials. A side that falls short of its
# trip point decides all alike, and the fit gives no figure or a pull far from
# the planted one.
def test_sides_reach_a_pull_of_half_a_millivolt(tmp_path):
    code, log, _ = run(tmp_path, [(".param pull=0", ".param pull=0.5m")])
    assert code == 0 and not TROUBLE.search(log), log
    code, output, fit = fitted(tmp_path / "run.log")
    assert code == 0, output
    assert fit["pull_mv"] == pytest.approx(0.5, abs=0.2)


def test_pull_beyond_the_reach_gives_no_figure(tmp_path):
    code, log, _ = run(tmp_path, [(".param pull=0", ".param pull=1.5m")])
    assert code == 0, log
    code, output, fit = fitted(tmp_path / "run.log")
    assert code != 0 and "noise_mv" not in fit, output


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    _, log, _ = run(tmp_path, [("boutp outp vss v = {vdd} / 2 * (1 + tanh(1e6 * v(held)))",
                                "boutp outp vss v = {vdd} / 2")])
    code, output, fit = fitted(tmp_path / "run.log")
    assert code != 0 and "noise_mv" not in fit, output
