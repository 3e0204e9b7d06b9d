import math

import pytest

import generate

DECK = """vdrive drive 0 pwl(0 0 {8 * period + settle - 0.1n} 0 {8 * period + settle + 0.1n} -1.5
+ {9 * period + settle - 0.1n} -1.5 {9 * period + settle + 0.1n} 1m
+ {10 * period + settle - 0.1n} 1m {10 * period + settle + 0.1n} 1.5
+ {11 * period + settle - 0.1n} 1.5 {11 * period + settle + 0.1n} -1m)
"""
LOG = "trip_mv = 0.15625\npositive_ns = 1.7061\nnegative_ns = 1.6683\ndelay_ns = 1.7061\n"


def test_overdrive_replaces_the_three_steps():
    deck = generate.with_overdrive(DECK, 10)
    assert deck.count("} 10m") == 2 and deck.count("} -10m)") == 1
    assert "} 1m" not in deck and "-1m)" not in deck
    assert "-1.5" in deck and " 1.5" in deck


def test_overdrive_on_a_deck_of_joined_lines():
    joined = DECK.replace("\n+ ", " ")
    assert generate.with_overdrive(joined, 0.1).count("} 0.1m") == 2


@pytest.mark.parametrize("deck", [DECK.replace("} -1m)", "} -2m)"), DECK + DECK])
def test_deck_without_its_three_steps_is_refused(deck):
    with pytest.raises(generate.Failure):
        generate.with_overdrive(deck, 10)


def test_bench_figures_are_read_once_each():
    assert generate.printed(LOG, generate.NAMES, "run.log")["delay_ns"] == 1.7061


def test_fit_returns_the_line_it_was_drawn_from():
    rows = [(overdrive, 1.3 + 0.05 * math.log(1.0 / (overdrive * 1e-3))) for overdrive in (0.1, 1, 100)]
    t0, tau = generate.fit(rows)
    assert t0 == pytest.approx(1.3) and tau == pytest.approx(0.05)
    assert generate.fit(list(reversed(rows))) == pytest.approx((t0, tau))


@pytest.mark.parametrize("rows", [[(1, 1.7)], [(1, 1.7), (1, 1.6)]], ids=["one row", "one overdrive"])
def test_fit_refuses_too_few_overdrives(rows):
    with pytest.raises(generate.Failure):
        generate.fit(rows)
