"""The datasheet's curves, drawn from the committed records into PNG files beside this script."""

import argparse
import csv
import math
import os
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "records"
DOC = ROOT / "doc"

CORNERS = ("tt", "slow", "fast")
SPEEDS = ("1x", "4x")
COLOURS = {"tt": "#1f4e9c", "slow": "#2a8a3e", "fast": "#c0392b"}
MARKERS = {"1x": "o", "4x": "s"}
LINE_STYLES = {"1x": "-", "4x": "--"}
TRIM_LIMIT_C = 1.5
RESOLUTION_LIMIT_C = 0.02

SIZE = (6.4, 4.2)
DPI = 100


class RecordError(RuntimeError):
    pass


def read_record(path, columns):
    """Rows of a CSV record as dictionaries, its leading comment lines left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path} holds no header")
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in reader.fieldnames]
    if missing:
        raise RecordError(f"{path} lacks the column(s) {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None for value in row.values()):
            raise RecordError(f"{path}, data line {number}: wrong number of fields")
        rows.append(row)
    return rows


def number(row, column, path):
    try:
        value = float(row[column])
    except ValueError:
        raise RecordError(f"{path}: {column} {row[column]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {column} is {value}")
    return value


def positive(row, column, path):
    value = number(row, column, path)
    if not value > 0:
        raise RecordError(f"{path}: {column} {value:g} is not positive")
    return value


# records

def sweep_points(path):
    """Completed periods as {(corner, speed): [(temp, us)]}, and the runs that stopped."""
    points = defaultdict(list)
    stopped = []
    for row in read_record(path, ["corner", "temp_c", "speed", "status", "period_us"]):
        if row["corner"] not in CORNERS or row["speed"] not in SPEEDS:
            raise RecordError(f"{path}: unknown corner or speed {row['corner']} {row['speed']}")
        temp = number(row, "temp_c", path)
        if row["status"] == "completed":
            points[row["corner"], row["speed"]].append((temp, positive(row, "period_us", path)))
        elif row["status"].startswith("failed"):
            stopped.append((row["corner"], row["speed"], temp))
        else:
            raise RecordError(f"{path}: status {row['status']!r}")
    if not points:
        raise RecordError(f"{path} holds no completed run")
    return points, stopped


def model_curves(path):
    """The model's periods as {(corner, speed): [(temp, us)]}; a corner may have no rows yet."""
    curves = defaultdict(list)
    for row in read_record(path, ["corner", "temp_c", "period_1x_us", "period_4x_us"]):
        if row["corner"] not in CORNERS:
            raise RecordError(f"{path}: unknown corner {row['corner']!r}")
        temp = number(row, "temp_c", path)
        for speed in SPEEDS:
            curves[row["corner"], speed].append((temp, positive(row, f"period_{speed}_us", path)))
    return curves


def trim_errors(path, corner="tt", speed="1x"):
    """Trimmed errors as {temp: {seed: error}} for one corner and speed."""
    errors = defaultdict(dict)
    for row in read_record(path, ["corner", "seed", "speed", "temp_c", "error_c"]):
        if row["corner"] != corner or row["speed"] != speed:
            continue
        temp = number(row, "temp_c", path)
        seed = row["seed"]
        if seed in errors[temp]:
            raise RecordError(f"{path}: seed {seed} at {temp:g} C appears twice")
        error = number(row, "error_c", path)
        if abs(error) > 100:
            raise RecordError(f"{path}: error {error:g} C at seed {seed} is not a reading error")
        errors[temp][seed] = error
    if not errors:
        raise RecordError(f"{path} holds no {corner} row in {speed}")
    return errors


def resolution_rows(path):
    figures = ("res_c_rms", "res_sense_c", "res_cmp_c")
    rows = []
    for row in read_record(path, ["corner", "temp_c", *figures]):
        if row["corner"] != "tt":
            continue
        rows.append((number(row, "temp_c", path),
                     *(positive(row, figure, path) for figure in figures)))
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} tt row(s), 2 or more needed")
    return sorted(rows)


# plots

def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.spines[["top", "right"]].set_visible(False)
    axes.set_xlim(-3, 73)
    axes.set_xlabel("temperature (°C)")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{os.path.relpath(path)}: {path.stat().st_size // 1024} kB")


def plot_period(sweep, curves, stopped, path):
    figure, axes = new_axes()
    for (corner, speed), points in sorted(sweep.items()):
        temps, periods = zip(*sorted(points))
        axes.plot(temps, periods, linestyle="none", marker=MARKERS[speed], markersize=5,
                  markerfacecolor="none", color=COLOURS[corner])
    drawn = []
    for corner in CORNERS:
        if not curves.get((corner, "1x")):
            print(f"model curve: no rows at {corner}, its lines are left out")
            continue
        drawn.append(corner)
        for speed in SPEEDS:
            temps, periods = zip(*sorted(curves[corner, speed]))
            axes.plot(temps, periods, linestyle=LINE_STYLES[speed], linewidth=1,
                      color=COLOURS[corner])
    axes.set_yscale("log")
    axes.set_ylabel("period (µs)")
    axes.set_title("Period against temperature")

    handles = [Line2D([], [], color=COLOURS[corner], linewidth=2, label=corner)
               for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", marker=MARKERS[speed], markerfacecolor="none",
                       linestyle=LINE_STYLES[speed], linewidth=1, label=speed)
                for speed in SPEEDS]
    handles.append(Line2D([], [], color="0.3", marker="o", markerfacecolor="none",
                          linestyle="none", label="whole sensor"))
    if drawn:
        handles.append(Line2D([], [], color="0.3", linestyle="-", linewidth=1,
                              label="model" if len(drawn) == len(CORNERS)
                              else f"model ({', '.join(drawn)})"))
    axes.legend(handles=handles, fontsize=8, frameon=False, loc="upper left",
                bbox_to_anchor=(1.0, 1.0))
    if stopped:
        runs = ", ".join(f"{corner} {temp:g} °C {speed}" for corner, speed, temp in sorted(stopped))
        axes.text(0.01, 0.01, f"stopped, not drawn: {runs}", transform=axes.transAxes,
                  fontsize=7, color="0.3", wrap=True)
    save(figure, path)


def plot_trim(errors, path):
    figure, axes = new_axes()
    samples = max(len(seeds) for seeds in errors.values())
    for temp, seeds in sorted(errors.items()):
        values = [seeds[seed] for seed in sorted(seeds, key=seed_order)]
        offsets = [1.6 * (k / max(len(values) - 1, 1) - 0.5) for k in range(len(values))]
        axes.plot([temp + offset for offset in offsets], values, linestyle="none", marker="o",
                  markersize=3, color="0.55")
        mean = sum(values) / len(values)
        axes.plot([temp - 1.5, temp + 1.5], [mean, mean], color="#1f4e9c", linewidth=2)
        if len(values) > 1:
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            axes.errorbar([temp + 2.2], [mean], yerr=[3 * sigma], color="#1f4e9c", capsize=4,
                          linewidth=1)
    for limit in (-TRIM_LIMIT_C, TRIM_LIMIT_C):
        axes.axhline(limit, color="#c0392b", linestyle="--", linewidth=1)
    axes.axhline(0, color="0.8", linewidth=0.8)
    axes.set_xticks(sorted(errors))
    axes.set_xlim(min(errors) - 8, max(errors) + 8)
    largest = max(abs(error) for seeds in errors.values() for error in seeds.values())
    axes.set_ylim(-max(2, 1.1 * largest), max(2, 1.1 * largest))
    axes.set_ylabel("trimmed error (°C)")
    axes.set_title(f"Trimmed error, {samples} mismatch samples, tt, 1x")
    handles = [Line2D([], [], color="0.55", marker="o", markersize=3, linestyle="none",
                      label="sample"),
               Line2D([], [], color="#1f4e9c", linewidth=2, label="mean"),
               Line2D([], [], color="#1f4e9c", marker="_", markersize=8, linewidth=1,
                      label="±3σ"),
               Line2D([], [], color="#c0392b", linestyle="--", linewidth=1,
                      label=f"limit ±{TRIM_LIMIT_C:g} °C")]
    axes.legend(handles=handles, fontsize=8, frameon=False, loc="lower right", ncol=4)
    save(figure, path)


def seed_order(seed):
    try:
        return (0, int(seed))
    except ValueError:
        return (1, seed)


def plot_resolution(rows, path):
    figure, axes = new_axes()
    temps = [row[0] for row in rows]
    for index, label, style in ((1, "total", "-"), (2, "sensing current", "--"),
                                (3, "comparator", ":")):
        axes.plot(temps, [row[index] for row in rows], linestyle=style, marker="o",
                  markersize=4, color="#1f4e9c", label=label)
    axes.axhline(RESOLUTION_LIMIT_C, color="#c0392b", linestyle="--", linewidth=1,
                 label=f"{RESOLUTION_LIMIT_C:g} °C rms")
    axes.set_ylim(0, 1.2 * max(RESOLUTION_LIMIT_C, max(row[1] for row in rows)))
    absent = [temp for temp in range(0, 71, 10) if temp not in temps]
    if absent:
        axes.text(0.01, 0.02, "no estimate at " + ", ".join(f"{temp:g}" for temp in absent)
                  + " °C", transform=axes.transAxes, fontsize=7, color="0.3")
    axes.set_ylabel("resolution (°C rms)")
    axes.set_title("Resolution of one 1x conversion, tt")
    axes.legend(fontsize=8, frameon=False, loc="lower right")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    records = args.records

    def period():
        sweep, stopped = sweep_points(records / "sweep.csv")
        curve_path = records / "model_curve.csv"
        if curve_path.exists():
            curves = model_curves(curve_path)
        else:
            print(f"{curve_path} is not written yet, the model's lines are left out")
            curves = {}
        plot_period(sweep, curves, stopped, args.out / "period_vs_temperature.png")

    def trim():
        plot_trim(trim_errors(records / "trim_mismatch.csv"), args.out / "trimmed_error.png")

    def resolution():
        plot_resolution(resolution_rows(records / "resolution.csv"), args.out / "resolution.png")

    # a plot whose record is missing or garbled is not drawn, and the others still are
    failed = 0
    for draw in (period, trim, resolution):
        try:
            draw()
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
