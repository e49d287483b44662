"""Resolution record: the noise bench's printed figures at each temperature, into a CSV file."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURES = ("res_c_rms", "res_sense_c", "res_cmp_c")
TEMPS = tuple(float(temp) for temp in range(0, 71, 10))


class CollectError(RuntimeError):
    pass


def parse_runs(text, bench="noise"):
    """Figures of each run as {(corner, temp): {name: value}} from signoff sim's lines.

    A run that gave no figures (a time-out or an ngspice error) keeps its message, so that
    the failure can name it.
    """
    runs = {}
    pattern = rf"^{re.escape(bench)} (\S+) temp=(\S+): (.*)$"
    for corner, temp_text, rest in re.findall(pattern, text, re.MULTILINE):
        try:
            temp = float(temp_text)
        except ValueError:
            raise CollectError(f"temperature {temp_text!r} is not a number") from None
        if (corner, temp) in runs:
            raise CollectError(f"{corner} at {temp:g} C is reported twice")
        figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", rest.strip()))
        runs[corner, temp] = figures or {"message": rest.strip()}
    return runs


def resolution_rows(runs, corner="tt", temps=TEMPS):
    rows = []
    for temp in temps:
        figures = runs.get((corner, temp))
        if figures is None:
            raise CollectError(f"no noise run at {corner} and {temp:g} C")
        row = {"corner": corner, "temp_c": f"{temp:g}"}
        for name in FIGURES:
            if name not in figures:
                reason = figures.get("message", "the line holds " + ", ".join(sorted(figures)))
                raise CollectError(f"{name} is missing at {corner} and {temp:g} C: {reason}")
            try:
                value = float(figures[name])
            except ValueError:
                raise CollectError(f"{name} at {temp:g} C is {figures[name]!r}") from None
            if not math.isfinite(value) or not value > 0:
                raise CollectError(f"{name} at {temp:g} C is {value!r}")
            row[name] = f"{value:.5g}"
        rows.append(row)
    return rows


def write_table(path, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write("# benches/collect.py: resolution of one 1x conversion, the noise bench's "
                     "figures printed by signoff sim\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "temp_c", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed for the noise bench")
    parser.add_argument("table", help="CSV file to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", default=",".join(f"{temp:g}" for temp in TEMPS),
                        help="temperatures in C that must each have a run, with commas")
    args = parser.parse_args(argv)
    try:
        text = Path(args.log).read_text()
    except OSError as error:
        print(f"error: cannot read {args.log}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        temps = tuple(float(temp) for temp in args.temps.split(","))
    except ValueError:
        print(f"error: temperatures {args.temps!r} are not numbers", file=sys.stderr)
        return 1
    try:
        rows = resolution_rows(parse_runs(text), args.corner, temps)
    except CollectError as error:
        print(f"error: {args.log}: {error}", file=sys.stderr)
        return 1
    write_table(args.table, rows)
    for row in rows:
        print(" ".join(row.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
