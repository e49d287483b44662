import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402
from ensign_trim import KELVIN, Trim  # noqa: E402

LAW = Trim(math.log(4.0e12), 5400.0)


def law_period(temp_c):
    return float(LAW.period(temp_c + KELVIN))


def test_parse_period():
    assert sweep.parse_period("noise\nperiod_s = 1.25e-3\nmore\n") == pytest.approx(1.25e-3)
    for bad in ("", "period_s = \n", "period_s = abc\n", "period_s = -1e-3\n",
                "period_s = 1e-3\nperiod_s = 2e-3\n", "period_us = 1000\n"):
        with pytest.raises(sweep.BenchError):
            sweep.parse_period(bad)


def test_corner_header_replaces_temperature_and_supply():
    text = "* tt\n.lib models mos_tt\n.temp 37\n.param vdd=1.2\n"
    out = sweep.corner_header(text, 60.0, 0.9)
    assert ".temp 37" not in out and ".param vdd=1.2" not in out
    assert out.endswith(".temp 60\n.param vdd=0.9")
    assert ".lib models mos_tt" in out


def test_trim_errors_known_answer():
    temps = (20.0, 25.0, 37.0, 50.0, 60.0)
    periods = {temp: law_period(temp) for temp in temps}
    errors = sweep.trim_errors(periods)
    assert max(errors.values()) < 1e-6

    # a period 5.5 % short at 37 C reads about 1 C hot
    periods[37.0] *= 0.945
    errors = sweep.trim_errors(periods)
    assert 0.5 < errors[37.0] < 2.0
    assert errors[20.0] < 1e-6 and errors[60.0] < 1e-6


def test_trim_errors_worst_in_both_orders():
    temps = (20.0, 25.0, 37.0, 50.0, 60.0)
    first = {temp: law_period(temp) for temp in temps}
    second = dict(first)
    first[20.0] *= 1.02
    first[60.0] *= 1.06
    second[20.0] *= 1.06
    second[60.0] *= 1.02
    worst_first = max(sweep.trim_errors(first).values())
    worst_second = max(sweep.trim_errors(second).values())
    assert worst_first == pytest.approx(sweep.trim_errors(first)[60.0])
    assert worst_second == pytest.approx(sweep.trim_errors(second)[20.0])
    assert worst_first > 0.5 and worst_second > 0.5


def test_line_spread():
    cal = {25.0: law_period(25.0), 50.0: law_period(50.0)}
    flat = {vdd: law_period(37.0) for vdd in sweep.LINE_SUPPLIES}
    spread, readings = sweep.line_spread(cal, flat)
    assert spread < 1e-6
    assert all(reading == pytest.approx(37.0, abs=1e-6) for reading in readings.values())

    rising = {vdd: law_period(37.0 + (vdd - 0.9)) for vdd in sweep.LINE_SUPPLIES}
    falling = {vdd: law_period(37.0 - (vdd - 0.9)) for vdd in sweep.LINE_SUPPLIES}
    for periods in (rising, falling):
        spread, _ = sweep.line_spread(cal, periods)
        assert spread == pytest.approx(0.42, abs=1e-6)


def test_missing_period_fails():
    temps = (20.0, 25.0, 50.0, 60.0)
    with pytest.raises(KeyError):
        sweep.trim_errors({temp: law_period(temp) for temp in temps})
