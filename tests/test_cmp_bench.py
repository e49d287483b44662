import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cmp  # noqa: E402
import sensor  # noqa: E402
from sensor import BenchError, SolverStop  # noqa: E402

LOG_1X = """\
Circuit: ensign-therm comparator in the relaxation loop, 37 C, 1.2 V, 1x
td_frac_pct = 0.7965518
offset_mv = 2.380112
icmp_total_na = 4.761801
icmp_static_na = 4.312755
edge_charge_fc = 95.33301
inn_kick_mv = 1.423305
"""


def fake_runner(tmp_path, process, outcomes):
    """A runner whose ngspice gives each outcome in turn: a log's text or an exception."""
    runner = sensor.Runner(tmp_path, "", "netlist.spice", process, workers=1)
    decks = []

    def ngspice(deck, name):
        decks.append(deck)
        outcome = outcomes[min(len(decks), len(outcomes)) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return tmp_path / name, outcome

    runner.ngspice = ngspice
    return runner, decks


def deck_step(deck):
    return float(deck.split("\ntran ")[1].split()[0])


# figures

def test_figures_read_from_a_log():
    figures = cmp.read_figures(LOG_1X, cmp.run_figures(0))
    assert figures["td_frac_pct"] == pytest.approx(0.7965518)
    assert figures["offset_mv"] == pytest.approx(2.380112)
    assert figures["inn_kick_mv"] == pytest.approx(1.423305)
    assert set(figures) == set(cmp.RUN_FIGURES + cmp.CURRENT_FIGURES)


@pytest.mark.parametrize("text", [
    "offset_mv = 2.38\n",
    "td_frac_pct = abc\noffset_mv = 2.38\n",
    "td_frac_pct = nan\noffset_mv = 2.38\n",
    "td_frac_pct = 0.79\ntd_frac_pct = 0.80\noffset_mv = 2.38\n",
    "td_frac_pct = \noffset_mv = 2.38\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        cmp.read_figures(text, cmp.run_figures(1))


def test_current_figures_needed_in_1x_only():
    text = "td_frac_pct = 0.27\noffset_mv = 2.1\n"
    assert cmp.read_figures(text, cmp.run_figures(1))["td_frac_pct"] == pytest.approx(0.27)
    with pytest.raises(BenchError, match="icmp_total_na"):
        cmp.read_figures(text, cmp.run_figures(0))


@pytest.mark.parametrize("fractions,worse", [({0: 0.797, 1: 0.268}, 0.797),
                                             ({0: 0.268, 1: 0.797}, 0.797),
                                             ({0: -0.1, 1: 0.05}, 0.05)])
def test_worse_delay_of_both_speeds(fractions, worse):
    assert cmp.worse_delay(fractions) == pytest.approx(worse)


@pytest.mark.parametrize("offsets,worse", [({0: 2.38, 1: -3.1}, -3.1), ({0: -3.1, 1: 2.38}, -3.1),
                                           ({0: 1.2, 1: 0.4}, 1.2)])
def test_worse_offset_keeps_its_sign(offsets, worse):
    assert cmp.worse_offset(offsets) == pytest.approx(worse)


# decks

def test_deck_step_and_tolerances():
    current = 9e-12
    vptat, _ = cmp.bench_levels(0.0, 0.9)
    period_1x = 2 * cmp.ramp_time(vptat, current)
    attempt = sensor.Attempt("bench", 800)
    deck = cmp.loop_deck("* header", "cells.spice", 0.0, 0.9, 1, current, attempt)
    assert deck_step(deck) == pytest.approx(period_1x / attempt.divisor, rel=1e-4)
    assert "option abstol=9e-15 reltol=0.0002 trtol=3" in deck
    assert "icmp_total_na" not in deck and "vbreak" not in deck
    deck = cmp.loop_deck("* header", "cells.spice", 0.0, 0.9, 0, current,
                         sensor.Attempt("tight", 801, True))
    assert "option abstol=1e-15 reltol=0.0001 trtol=1" in deck
    assert "icmp_total_na" in deck and "vbreak break 0 pwl(" in deck


# attempts

def test_stopped_run_is_repeated_with_the_next_attempt(tmp_path):
    stop = SolverStop("ngspice failed at loop_1x: timestep too small at 0.0182 s")
    runner, decks = fake_runner(tmp_path, "ss", [stop, LOG_1X])
    figures = cmp.run_speed(runner, "* header", "cells.spice", 0.0, 0.9, 0, 9e-12)
    assert figures["td_frac_pct"] == pytest.approx(0.7965518)
    first, second = sensor.attempts("ss")[:2]
    assert deck_step(decks[0]) / deck_step(decks[1]) == pytest.approx(
        second.divisor / first.divisor, rel=1e-4)
    tolerances = sensor.TOLERANCES[second.tolerances]
    assert f"abstol={tolerances.abstol_for(9e-12):.2g} reltol={tolerances.reltol:g}" in decks[1]
    assert runner.retries["loop_1x"] == 1


def test_run_that_stops_at_every_attempt_fails(tmp_path):
    stop = SolverStop("ngspice failed at loop_4x: timestep too small")
    runner, decks = fake_runner(tmp_path, "tt", [stop])
    with pytest.raises(BenchError, match="every attempt"):
        cmp.run_speed(runner, "* header", "cells.spice", 37.0, 1.2, 1, 3.6e-10)
    assert len(decks) == len(sensor.attempts("tt"))
    assert runner.retries["loop_4x"] == len(decks)


def test_other_failures_are_not_retried(tmp_path):
    runner, decks = fake_runner(tmp_path, "ss", [BenchError("ngspice failed at loop_1x: error:")])
    with pytest.raises(BenchError, match="error:"):
        cmp.run_speed(runner, "* header", "cells.spice", 0.0, 0.9, 0, 9e-12)
    assert len(decks) == 1


def test_missing_figure_after_a_completed_run_fails(tmp_path):
    runner, decks = fake_runner(tmp_path, "tt", ["td_frac_pct = 0.27\n"])
    with pytest.raises(BenchError, match="offset_mv"):
        cmp.run_speed(runner, "* header", "cells.spice", 37.0, 1.2, 1, 3.6e-10)
    assert len(decks) == 1
