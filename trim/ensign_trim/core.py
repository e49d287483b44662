"""Two-point trim of the law 1/P = A T^-0.5 exp(-B/T)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

KELVIN = 273.15
MIN_CAL_SPAN_K = 5.0
SOLVE_RANGE_K = (200.0, 400.0)
COUNTER_BITS = 24


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    ln_a: float
    b_kelvin: float

    @property
    def a(self):
        return math.exp(self.ln_a)

    def frequency(self, temp_k):
        temp_k = np.asarray(temp_k, dtype=float)
        return np.exp(self.ln_a - 0.5 * np.log(temp_k) - self.b_kelvin / temp_k)

    def period(self, temp_k):
        return 1.0 / self.frequency(temp_k)


def check_period(period):
    if period is None:
        raise TrimError("period is missing")
    try:
        value = float(period)
    except (TypeError, ValueError):
        raise TrimError(f"period {period!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"period {value!r} s is not a positive finite time")
    return value


def period_from_count(count, clock_hz, overflow=False, bits=COUNTER_BITS):
    """Period in seconds from a conversion count of reference-clock cycles."""
    if overflow:
        raise TrimError("the count overflowed, so it holds no period")
    if count is None:
        raise TrimError("count is missing")
    count = int(count)
    if count >= (1 << bits) - 1:
        raise TrimError(f"count {count} is saturated at {bits} bits")
    if count <= 0:
        raise TrimError(f"count {count} is not positive")
    if not clock_hz or clock_hz <= 0:
        raise TrimError("reference clock frequency must be positive")
    return count / float(clock_hz)


def _linearised(temp_k, period):
    # ln(1/P) + 0.5 ln T = ln A - B/T
    return -math.log(period) + 0.5 * math.log(temp_k)


def fit(point_1, point_2):
    """Fit A and B from two (temperature in kelvin, period in seconds) points."""
    (temp_1, period_1), (temp_2, period_2) = point_1, point_2
    period_1, period_2 = check_period(period_1), check_period(period_2)
    temp_1, temp_2 = float(temp_1), float(temp_2)
    for temp in (temp_1, temp_2):
        if not math.isfinite(temp) or temp <= 0.0:
            raise TrimError(f"calibration temperature {temp} K is not absolute")
    if abs(temp_1 - temp_2) < MIN_CAL_SPAN_K:
        raise TrimError(
            f"calibration points {temp_1:.2f} K and {temp_2:.2f} K are less than "
            f"{MIN_CAL_SPAN_K:g} K apart"
        )

    y_1, y_2 = _linearised(temp_1, period_1), _linearised(temp_2, period_2)
    b_kelvin = (y_1 - y_2) / (1.0 / temp_2 - 1.0 / temp_1)
    if not b_kelvin > 0.0:
        raise TrimError(
            f"fit gives B = {b_kelvin:.4g} K, but the period must fall as temperature "
            "rises (swapped periods?)"
        )
    ln_a = 0.5 * (y_1 + y_2) + 0.5 * b_kelvin * (1.0 / temp_1 + 1.0 / temp_2)
    return Trim(ln_a=ln_a, b_kelvin=b_kelvin)


def solve_temperature(trim, period, iterations=60, tolerance_k=1e-9):
    """Solve T = B / ln(A T^-0.5 P) by fixed-point iteration, in kelvin."""
    period = check_period(period)
    low, high = SOLVE_RANGE_K

    temp = 0.5 * (low + high)
    for _ in range(iterations):
        denominator = trim.ln_a - 0.5 * math.log(temp) + math.log(period)
        if denominator <= 0.0:
            break
        new_temp = trim.b_kelvin / denominator
        if not low / 2 < new_temp < 2 * high:
            break
        if abs(new_temp - temp) < tolerance_k:
            temp = new_temp
            break
        temp = new_temp
    else:
        temp = float("nan")

    # the iteration contracts near 300 K; fall back to a bracketed root elsewhere
    residual = lambda t: trim.ln_a - 0.5 * math.log(t) - trim.b_kelvin / t + math.log(period)
    if not (math.isfinite(temp) and abs(residual(temp)) < 1e-9):
        if residual(low) * residual(high) > 0.0:
            raise TrimError(
                f"period {period:.6g} s gives no temperature between {low:g} and {high:g} K"
            )
        temp = brentq(residual, low, high, xtol=tolerance_k)

    if not low <= temp <= high:
        raise TrimError(f"solution {temp:.2f} K lies outside {low:g} to {high:g} K")
    return temp
