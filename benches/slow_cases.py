"""Slow-corner case table: every case at every setting as a run of its own, stops included."""

import argparse
import csv
import fcntl
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
from sensor import Attempt, BenchError, Point, Runner, SolverStop  # noqa: E402

VDD = 0.9
NOMINAL_TEMPS = (0.0, 2.0, 60.0)
SAMPLE_TEMPS = (0.0,)
RESTART_TEMP = 0.0

# each setting runs at its own largest step and at one 0.5 % shorter, so that two step
# sequences are drawn per case
STEP_OFFSET = 0.005

# the reference: nominal 0 C in both speeds, tight set at a short step, three full periods;
# a reference that stops is run again at the next divisor
REFERENCE_TEMP = 0.0
REFERENCE_TOLERANCES = "tight"
REFERENCE_DIVISORS = (1600, 1608, 1616)
REFERENCE_CROSSINGS = 7

SETTINGS = "bench/800,bench/400,tight/400,tight/800,reference"

FIELDS = ("corner", "seed", "case", "speed", "tolerances", "divisor", "window", "crossings",
          "status", "stop_ms", "stop_at", "ready_ms", "cpu_s", "period_us", "periods_us")

TITLE = "# written by benches/slow_cases.py\n"


@dataclass(frozen=True)
class Run:
    point: Point
    attempt: Attempt
    crossings: int

    @property
    def case(self):
        return f"{self.point.temp:g}c" + ("_restart" if self.point.restart else "")

    @property
    def name(self):
        return (f"{self.case}_{sensor.speed_name(self.point.speed)}_"
                f"{self.attempt.tolerances}_{self.attempt.divisor:g}")


def parse_settings(text):
    """Settings named as in "bench/800,tight/400,reference", in the order given."""
    settings = []
    for item in text.split(","):
        if item == "reference":
            settings.append(item)
            continue
        tolerances, _, divisor = item.partition("/")
        if tolerances not in sensor.TOLERANCES or not divisor.isdigit() or int(divisor) <= 0:
            raise BenchError(f"setting {item!r} is neither reference nor a known set/divisor")
        settings.append((tolerances, int(divisor)))
    return settings


def divisors(base):
    return (base, round(base * (1 + STEP_OFFSET)))


def cases(seed):
    """The nominal point's cases, or a mismatch sample's."""
    if seed:
        return [Point(temp, VDD, speed) for temp in SAMPLE_TEMPS for speed in sensor.SPEEDS]
    points = [Point(temp, VDD, speed) for temp in NOMINAL_TEMPS for speed in sensor.SPEEDS]
    return points + [Point(RESTART_TEMP, VDD, 0, restart=True)]


def crossings_for(point, process):
    return sensor.STARTUP_CROSSINGS if point.restart else sensor.period_crossings(process)


def plan(settings, seed, process):
    """Runs in the order given by the settings, 4x cases first within each, because
    they are the longest; the reference is for the nominal point only."""
    order = sorted(cases(seed), key=lambda point: (-point.speed, point.temp, point.restart))
    runs = []
    for setting in settings:
        if setting == "reference":
            if not seed:
                runs += [[Run(Point(REFERENCE_TEMP, VDD, speed),
                              Attempt(REFERENCE_TOLERANCES, divisor), REFERENCE_CROSSINGS)
                          for divisor in REFERENCE_DIVISORS] for speed in (1, 0)]
            continue
        tolerances, base = setting
        for divisor in divisors(base):
            runs += [[Run(point, Attempt(tolerances, divisor), crossings_for(point, process))]
                     for point in order]
    return runs


# reading a run

def stop_place(text):
    """Stop time in seconds and the node or instance that ngspice names, from its log."""
    found = re.search(r"timestep too small; time = ([-+0-9.e]+)", text, re.IGNORECASE)
    if found is None:
        raise BenchError("the log holds no stop time")
    try:
        time = float(found.group(1))
    except ValueError:
        raise BenchError(f"stop time {found.group(1)!r} is not a number") from None
    place = re.search(r'trouble with (node "[^"]+"|\S+-instance \S+)', text[found.start():])
    return time, (place.group(1).replace('"', "") if place else "")


def row(run, seed, estimate, cpu_seconds, status, stop=None, stop_at="", period=None,
        periods=()):
    """A table row; periods are every full period of OUT after the ramp."""
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": seed or "none",
        "case": run.case, "speed": sensor.speed_name(run.point.speed),
        "tolerances": run.attempt.tolerances, "divisor": f"{run.attempt.divisor:g}",
        "window": "yes" if run.attempt.window else "no", "crossings": run.crossings,
        "status": status, "stop_ms": "" if stop is None else f"{1e3 * stop:.5f}",
        "stop_at": stop_at, "ready_ms": f"{1e3 * estimate.ready:.4f}",
        "cpu_s": f"{cpu_seconds:.1f}",
        "period_us": "" if period is None else f"{1e6 * period:.4f}",
        "periods_us": " ".join(f"{1e6 * period:.4f}" for period in periods),
    }


def measure(runner, estimate, run, seed):
    """One run on a runner of its own, so that the runner's CPU time is this run's alone."""
    deck = runner.deck(run.point, estimate, run.attempt, run.crossings)
    try:
        path, _ = runner.ngspice(deck, run.name)
    except SolverStop:
        log = Path(runner.workdir) / run.name / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise BenchError(f"cannot read {log}: {error}") from None
        stop, stop_at = stop_place(text)
        return row(run, seed, estimate, runner.cpu_seconds, "stopped", stop, stop_at)

    wave = sensor.read_wave(path / "wave.txt")
    half = run.point.vdd / 2
    period = sensor.settled_period(wave, half, sensor.settled_index(runner.process))[0]
    return row(run, seed, estimate, runner.cpu_seconds, "completed", period=period,
               periods=sensor.full_periods(wave, half))


def append_row(table, fields, values):
    """Append one row, with the title line and header if the file is new.

    Samples run side by side, so the file is locked while it is written.
    """
    with Path(table).open("a", newline="") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        writer = csv.DictWriter(handle, fieldnames=fields)
        if handle.tell() == 0:
            handle.write(TITLE)
            writer.writeheader()
        writer.writerow(values)


def run_all(shared, make_runner, planned, seed, workers, table=None):
    """Every planned chain of runs in a pool, the estimates from the shared runner; a chain
    goes on to its next run only after a stop. Returns the rows and the errors of runs that
    neither completed nor stopped."""
    rows, errors = [], []
    refused = {}
    lock = threading.Lock()

    # a sample whose generator never raises RDY fails every run at that temperature, so
    # its estimate is tried once rather than once a run
    def estimate(point):
        key = (point.temp, point.vdd)
        if key in refused:
            raise refused[key]
        try:
            return shared.estimate(point)
        except BenchError as error:
            refused[key] = error
            raise

    def chain(runs):
        for run in runs:
            try:
                values = measure(make_runner(), estimate(run.point), run, seed)
            except BenchError as error:
                with lock:
                    errors.append(f"{run.name}: {error}")
                print(f"{run.name} failed: {error}", flush=True)
                return
            with lock:
                rows.append(values)
                if table:
                    append_row(table, list(FIELDS), values)
            print(" ".join(str(value) for value in values.values()), flush=True)
            if values["status"] == "completed":
                return

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(chain, runs) for runs in planned]:
            future.result()
    return rows, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="CSV file that every run's row is appended to")
    parser.add_argument("--settings", default=SETTINGS,
                        help="tolerance set/divisor of the 1x period, or reference, in order")
    args = parser.parse_args(argv)
    netlist = os.environ["SIGNOFF_NETLIST"]
    process = os.environ.get("SIGNOFF_PROCESS", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        settings = parse_settings(args.settings)
        node = sensor.bank_node(Path(netlist).read_text())
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    workdir = os.environ["SIGNOFF_DIR"]
    runners = []

    def make_runner():
        runner = Runner(workdir, header, netlist, process, workers=1, bank_node=node)
        runners.append(runner)
        return runner

    workers = int(os.environ.get("SENSOR_WORKERS", "2"))
    rows, errors = run_all(make_runner(), make_runner, plan(settings, seed, process), seed,
                           workers, args.table)
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    print(f"runs = {len(rows)}")
    print(f"runs_stopped = {sum(values['status'] == 'stopped' for values in rows)}")
    print(f"runs_failed = {len(errors)}")
    print(f"ngspice_cpu_s = {sum(runner.cpu_seconds for runner in runners):.1f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
