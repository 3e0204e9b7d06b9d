import math
import random
import subprocess
import sys

import pytest

from lovprim.comparator import sizing
from test_benches import BENCHES, ROOT, TROUBLE, run_standin, simulate
from test_comparator import folder  # noqa: F401

sys.path.insert(0, str(BENCHES))
import noise_fit  # noqa: E402

FIT = BENCHES / "noise_fit.py"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SAMPLE = 0.9999e-9
SHARE = 0.8
GATE = 250e-15
# the stand-in's output pole and the decision's tracking, in seconds
POLES = (8e-9, 1e-9)


def run(tmp_path, changes=()):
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


def test_fit_finds_the_standin_noise_within_its_standard_errors(tmp_path):
    code, log, figures = run(tmp_path, [("tran 1n 8000.5n", "tran 1n 40000.5n"),
                                        ("while cycle lt 95", "while cycle lt 479")])
    assert code == 0 and not TROUBLE.search(log), log
    density = math.sqrt(4 * BOLTZMANN * KELVIN * 10e3) / SHARE
    assert figures["density_nv"] == [pytest.approx(density * 1e9, rel=0.01)]
    code, output, fit = fitted(tmp_path / "run.log")
    assert code == 0, output
    expected = density * math.sqrt(bandwidth()) * 1e3
    assert fit["comparisons"] == 400

    # trnoise draws anew in every run, and the sigma of 400 decisions spreads with
    # tails a little wider than its standard error gives, so hold it within four
    assert abs(fit["comparison_mv"] - expected) <= 4 * fit["comparison_error_mv"], output
    assert fit["comparison_error_mv"] < 0.15 * expected
    assert fit["trip_mv"] == pytest.approx(0.15, abs=4 * fit["trip_error_mv"])


def drawn(sigma, count, seed):
    """Decisions of the bench's trials on a trip point of 0.15 mV with Gaussian noise."""
    draw = random.Random(seed)
    offsets = [sign * offset for offset in (30e-6, 80e-6, 150e-6) for sign in (1, -1)]
    level = 0.0
    trials = []
    for index in range(count * 11 // 10 + 11):
        sweep = level + offsets[index % len(offsets)]
        decision = int(sweep + draw.gauss(0, sigma) > 0.15e-3)
        if index % 11:
            trials.append((sweep, decision))
        level += 25e-6 * (1 - 2 * decision)
    return trials[:count]


# The draw of seed 1 puts the fitted trip point 2.9 of its standard errors low at
# 0.13 mV, a listed miss. Over seeds 0 to 199 the trip point's error has a mean of
# -0.09 and a spread of 1.04 standard errors at 0.06 and 0.13 mV.
@pytest.mark.parametrize("sigma", [
    0.06e-3,
    pytest.param(0.13e-3, marks=pytest.mark.xfail(
        strict=True, reason="seed 1 draws a trip point 2.9 standard errors low")),
    0.3e-3,
])
def test_fit_of_drawn_decisions_within_two_standard_errors(sigma):
    trip, trip_error, fitted_sigma, error = noise_fit.fit(drawn(sigma, 400, seed=1))
    assert abs(fitted_sigma - sigma) <= 2 * error
    assert abs(trip - 0.15e-3) <= 2 * trip_error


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


def two_levels(sigma_mv):
    """Trials at two inputs where a quarter and three quarters of the decisions are ones.

    Two levels leave the probit fit no freedom, so it passes through both
    fractions, and the quartiles lie 0.6745 sigma either side of the trip point.
    """
    level = 0.6744897501960817 * sigma_mv * 1e-3
    return ([f"trial {-level:.9e} {bit}" for bit in (1, 0, 0, 0)]
            + [f"trial {level:.9e} {bit}" for bit in (1, 1, 0, 1)])


def test_noise_is_the_root_sum_of_squares_of_both_parts(tmp_path):
    path = write_log(tmp_path, ["sampled_mv = 3.000000e-01", *two_levels(0.4)])
    code, output, fit = fitted(path)
    assert code == 0, output
    assert fit["comparison_mv"] == pytest.approx(0.4, rel=1e-4)
    assert fit["trip_mv"] == pytest.approx(0, abs=1e-7)
    assert fit["noise_mv"] == pytest.approx(0.5, rel=1e-4)
    assert fit["comparisons"] == 8


@pytest.mark.parametrize("lines", [
    ["sampled_mv = 3.0e-01"],
    ["sampled_mv = nan", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial 1e-4 0.5", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", "trial abc 1", *two_levels(0.4)],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} 1" for index in range(8)]],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} {int(index < 4)}" for index in range(8)]],
    ["sampled_mv = 3.0e-01", *[f"trial {index * 1e-5:g} {int(index >= 4)}" for index in range(8)]],
], ids=["no trials", "garbled sampled part", "trial without decision", "decision not a bit",
        "input not a number", "all ones", "falling decisions", "no overlap"])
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


def test_trials_find_a_trip_point_far_from_zero(tmp_path):
    code, log, _ = run(tmp_path, [(".param planted=0.15m", ".param planted=5m")])
    assert code == 0 and not TROUBLE.search(log), log
    code, output, fit = fitted(tmp_path / "run.log")
    assert code == 0, output
    assert fit["trip_mv"] == pytest.approx(5, abs=4 * fit["trip_error_mv"] + 0.05)
