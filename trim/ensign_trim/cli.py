import argparse
import sys

from .core import KELVIN, TrimError, fit, period_from_count, solve_temperature


def calibration_point(text):
    try:
        temp_c, period = text.split(":")
        return float(temp_c) + KELVIN, float(period)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected TEMP_C:PERIOD_S, got {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ensign-trim",
        description="Fit A and B of 1/P = A T^-0.5 exp(-B/T) from two calibration "
        "points and solve the temperature of measured periods.",
    )
    parser.add_argument("--cal", type=calibration_point, action="append", required=True,
                        metavar="TEMP_C:PERIOD_S", help="calibration point, given twice")
    parser.add_argument("--period", type=float, action="append", default=[],
                        metavar="SECONDS", help="measured period to solve")
    parser.add_argument("--count", type=int, action="append", default=[],
                        help="measured counter code to solve")
    parser.add_argument("--clock-hz", type=float, default=10e6,
                        help="counter reference clock (default 10 MHz)")
    parser.add_argument("--overflow", action="store_true",
                        help="the counter flagged OVERFLOW for the codes given")
    args = parser.parse_args(argv)

    try:
        if len(args.cal) != 2:
            raise TrimError(f"two calibration points are needed, {len(args.cal)} given")
        trim = fit(*args.cal)
        print(f"A = {trim.a:.9g}")
        print(f"B = {trim.b_kelvin:.9g}")
        periods = list(args.period)
        periods += [period_from_count(c, args.clock_hz, args.overflow) for c in args.count]
        for period in periods:
            temp_k = solve_temperature(trim, period)
            print(f"period {period:.9g} s: {temp_k - KELVIN:.4f} C")
    except TrimError as error:
        print(f"ensign-trim: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
