import csv
import math
from pathlib import Path

import pytest

from ensign_trim import KELVIN, Trim, TrimError, fit, period_from_count, solve_temperature
from ensign_trim.cli import main

CASES = Path(__file__).parent / "cases"


def laws():
    with open(CASES / "trim_laws.csv") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(rows):
        yield row["name"], Trim(math.log(float(row["a_hz_k05"])), float(row["b_kelvin"]))


def period(law, temp_c):
    return float(law.period(temp_c + KELVIN))


@pytest.mark.parametrize("name,law", list(laws()))
def test_recovers_temperature(name, law):
    trim = fit((25 + KELVIN, period(law, 25)), (50 + KELVIN, period(law, 50)))
    assert trim.b_kelvin == pytest.approx(law.b_kelvin, rel=1e-9)
    assert trim.ln_a == pytest.approx(law.ln_a, rel=1e-9)
    for temp_c in (0, 20, 37, 60, 70):
        solved = solve_temperature(trim, period(law, temp_c)) - KELVIN
        assert solved == pytest.approx(temp_c, abs=1e-6)


def test_factor_of_two_and_sign_are_seen():
    _, law = next(laws())
    trim = fit((25 + KELVIN, period(law, 25)), (50 + KELVIN, period(law, 50)))
    right = solve_temperature(trim, period(law, 37))
    assert abs(solve_temperature(trim, 2 * period(law, 37)) - right) > 5
    assert abs(solve_temperature(trim, 0.5 * period(law, 37)) - right) > 5
    flipped = Trim(trim.ln_a, -trim.b_kelvin)
    with pytest.raises(TrimError):
        solve_temperature(flipped, period(law, 37))


def test_order_of_calibration_points():
    _, law = next(laws())
    low = (25 + KELVIN, period(law, 25))
    high = (50 + KELVIN, period(law, 50))
    forward, backward = fit(low, high), fit(high, low)
    assert forward.b_kelvin == pytest.approx(backward.b_kelvin, rel=1e-12)
    assert forward.ln_a == pytest.approx(backward.ln_a, rel=1e-12)


@pytest.mark.parametrize("bad", [None, 0.0, -1e-3, float("nan"), float("inf"), "garbled"])
def test_rejects_bad_period(bad):
    _, law = next(laws())
    good = (50 + KELVIN, period(law, 50))
    with pytest.raises(TrimError):
        fit((25 + KELVIN, bad), good)
    with pytest.raises(TrimError):
        fit(good, (25 + KELVIN, bad))
    trim = fit((25 + KELVIN, period(law, 25)), good)
    with pytest.raises(TrimError):
        solve_temperature(trim, bad)


def test_rejects_close_calibration_temperatures():
    _, law = next(laws())
    with pytest.raises(TrimError, match="apart"):
        fit((25 + KELVIN, period(law, 25)), (29 + KELVIN, period(law, 29)))
    with pytest.raises(TrimError, match="apart"):
        fit((25 + KELVIN, period(law, 25)), (25 + KELVIN, period(law, 25)))


def test_rejects_swapped_periods():
    _, law = next(laws())
    with pytest.raises(TrimError, match="B ="):
        fit((25 + KELVIN, period(law, 50)), (50 + KELVIN, period(law, 25)))


def test_rejects_solution_out_of_range():
    _, law = next(laws())
    trim = fit((25 + KELVIN, period(law, 25)), (50 + KELVIN, period(law, 50)))
    with pytest.raises(TrimError):
        solve_temperature(trim, period(law, 25) * 1e6)
    with pytest.raises(TrimError):
        solve_temperature(trim, period(law, 25) * 1e-6)


def test_count_conversion():
    assert period_from_count(12345, 10e6) == pytest.approx(1.2345e-3)
    with pytest.raises(TrimError, match="overflow"):
        period_from_count(12345, 10e6, overflow=True)
    with pytest.raises(TrimError, match="saturated"):
        period_from_count((1 << 24) - 1, 10e6)
    for bad in (0, -5, None):
        with pytest.raises(TrimError):
            period_from_count(bad, 10e6)


def test_command_line(capsys):
    _, law = next(laws())
    args = ["--cal", f"25:{period(law, 25)!r}", "--cal", f"50:{period(law, 50)!r}",
            "--period", repr(period(law, 37))]
    assert main(args) == 0
    out = capsys.readouterr().out
    assert "37.0000 C" in out

    assert main(args[:4] + ["--count", str((1 << 24) - 1)]) == 2
    assert "saturated" in capsys.readouterr().err
    assert main(args[:2] + ["--period", "1e-3"]) == 2
