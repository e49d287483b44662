"""Whole-sensor transients for the sign-off benches and the recorded sweeps."""

import argparse
import csv
import fcntl
import hashlib
import os
import re
import subprocess
import sys
import threading
from contextlib import contextmanager
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

from ensign_trim import KELVIN, TrimError, fit, solve_temperature  # noqa: E402

RAMP_END = 100e-6
RAMP_STEPS = 10
UNIT_CAP = 0.505e-12
VPTAT_37C = 0.3
CAL_TEMPS = (25.0, 50.0)
TRIM_CHECK_TEMPS = (20.0, 37.0, 60.0)
LINE_SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.32)
LINE_TEMP = 37.0
LINE_CAL_SUPPLY = 1.2
SWEEP_TEMPS = tuple(float(temp) for temp in range(0, 71, 10))
SPEEDS = (0, 1)

# the current tolerance of the transients as a share of I_S; 1e-15 A stopped the sensing
# pair alone at ss and 0 C, and the default 1e-12 A is as large as I_S there
ABSTOL_SHARE = 1e-3

# on the extracted core at tt and 37 C, reltol 2e-4 with trtol 3 moved the 1x period by
# 0.04 % and the power by 0.2 % from reltol 1e-4 with trtol 1, in half the time; reltol
# 5e-4 let a latch flip within one long step at ss, and trtol 7 gave a second PHI edge
RELTOL = 2e-4
TRTOL = 3

# crossings of OUT after the supply ramp that each kind of run waits for
PERIOD_CROSSINGS = 3
STARTUP_CROSSINGS = 5
CHANGE_CROSSINGS = 10

# a period within this share of the new speed's own counts as settled after a SPEED change
SETTLED = 2e-3

# a transient from near its end state, because the operating point of the zero-VGS pair
# fails to converge at ss and 0 C, and a tighter abstol stopped it at tt and 0 C
ESTIMATE_DECK = """\
ensign-therm sensing current for the time step, {temp} C, {vdd} V
{header}
.include {root}/cells/sense_src.spice
vest est_vdd 0 {vdd}
vest_cas est_cas 0 {cas}
xest est_vdd 0 est_cas est_isns est_icmp sense_src
vest_isns est_isns 0 0.15
vest_icmp est_icmp 0 0.15
.ic v(xest.smid)={mid} v(xest.scas)={low} v(xest.rmid)={mid} v(xest.rcas)={low}
.control
set num_threads=1
option abstol=1e-13
tran 1m 120m uic
meas tran sensing_current avg i(vest_isns) from=80m to=120m
echo "isns_amps = $&sensing_current"
.endc
.end
"""

# ensign_therm's own wiring, so that cmp, phi and the banks can be reached
SENSOR_DECK = """\
ensign-therm whole sensor, {temp} C, {vdd} V, speed {speed}
{header}
.include {netlist}
xptat vdd 0 vptat vcas rdy ptat_gen
xcore vdd 0 vptat vcas cmp ga gb ra rb ja jb ha hb clr osc_core
xtoggle vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
xbuf vdd 0 phi out out_buf
vsup vdd 0 {ramp}
vspeed speed_src 0 {speed_volts}
rspeed speed_src speed 10k
cspeed speed 0 5f

* counter input and wire: the D stage of sg13g2_dfrbp_1 on a constant supply, without the
* flop's latches, which the solver flipped within a long step while their inputs stood still
vcounter counter_vdd 0 {vdd}
xloadn load_db out 0 0 sg13_lv_nmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xloadp load_db out counter_vdd counter_vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
cwire out 0 20f
{preset}
.control
set num_threads=1
save v(out) v(cmp) v(phi) vsup#branch
option abstol={abstol} reltol={reltol} trtol={trtol}
stop when time > {ramp_end}
tran {tstep} {tstop} uic
{wait}
wrdata wave.txt v(out) v(cmp) v(phi) i(vsup)
.endc
.end
"""

CROSSING_WAIT = """\
repeat {crossings}
  delete all
  let points = length(time)
  let level = v(out)[points-1]
  if level > {half}
    stop when v(out) < {half}
  else
    stop when v(out) > {half}
  end
  resume
end"""

# the new level reaches the latches through the bench's 10k and 5f, as from a host pin
SPEED_CHANGE = """\
delete all
let switch_time = time[length(time)-1] + {delay}
set switch_at = "$&switch_time"
stop when time > $switch_at
resume
delete all
alter vspeed dc = {volts}"""

FAILURES = ("timestep too small", "aborted", "error:", "singular matrix", "non-existent node")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float
    speed: int
    restart: bool = False
    # a SPEED change this many OUT crossings after the ramp, a share of a half-period later
    change_after: int = 0
    change_share: float = 0.0

    @property
    def name(self):
        name = f"t{self.temp:g}_v{self.vdd:g}_s{self.speed}" + ("_restart" if self.restart else "")
        if self.change_after:
            name += f"_change{self.change_after}_{round(100 * self.change_share)}"
        return name.replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    out: np.ndarray
    cmp: np.ndarray
    phi: np.ndarray
    supply: np.ndarray


# measurements

def read_wave(path):
    """OUT, CMP, PHI and the supply current from ngspice's wrdata columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 8 or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows")
    time = data[:, 0]
    # stop and resume can repeat a time point, so only a step back is refused
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise BenchError(f"{path} holds a broken time axis or a non-finite value")
    return Wave(time, data[:, 1], data[:, 3], data[:, 5], data[:, 7])


def crossings(time, value, level, after=0.0):
    """Times where value crosses level after the given time, with +1 for rising, -1 for falling."""
    above = value > level
    index = np.where(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        t = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        if t > after:
            found.append((float(t), 1 if above[k + 1] else -1))
    return found


def period_and_duty(wave, half, after=RAMP_END):
    """First full period of OUT between two like edges after the ramp, and its high share in %."""
    edges = crossings(wave.time, wave.out, half, after)
    if len(edges) < 3:
        raise BenchError(f"OUT crossed half supply {len(edges)} times after the ramp, 3 needed")
    (first, sense), (middle, _), (last, _) = edges[:3]
    period = last - first
    high = middle - first if sense > 0 else last - middle
    return period, 100.0 * high / period


def supply_power(wave, vdd, start, end):
    """Average power drawn from the supply between two times, in watts."""
    window = (wave.time >= start) & (wave.time <= end)
    if window.sum() < 2:
        raise BenchError("no supply samples in the measured period")
    current = np.trapezoid(wave.supply[window], wave.time[window]) / (
        wave.time[window][-1] - wave.time[window][0])
    if current >= 0:
        raise BenchError(f"supply current {current:g} A does not flow into the sensor")
    return -current * vdd


def first_period_end(wave, half, after=RAMP_END):
    """End of the first full OUT period after the ramp, counted from the ramp's end in periods.

    The expected period is the next full period, between the third and fifth crossings.
    """
    edges = crossings(wave.time, wave.out, half, after)
    if len(edges) < 5:
        raise BenchError(f"OUT crossed half supply {len(edges)} times after the ramp, 5 needed")
    expected = edges[4][0] - edges[2][0]
    return (edges[2][0] - after) / expected, expected


def edges_per_rise(wave, half, after=RAMP_END):
    """PHI edges per rising CMP edge after the ramp."""
    rises = [t for t, sense in crossings(wave.time, wave.cmp, half, after) if sense > 0]
    phi_edges = crossings(wave.time, wave.phi, half, after)
    if not rises:
        raise BenchError("CMP never rose after the ramp")
    return len(phi_edges) / len(rises)


def codes_after_change(wave, half, change_crossing, after=RAMP_END):
    """Rising-to-rising periods of OUT, as the counter reads them, from the SPEED change on.

    The change comes after the given OUT crossing, so every period that ends later may hold it.
    Returns the periods and how many of them differ from the last by more than SETTLED.
    """
    edges = crossings(wave.time, wave.out, half, after)
    if len(edges) < change_crossing + 6:
        raise BenchError(f"OUT crossed half supply {len(edges)} times, "
                         f"{change_crossing + 6} needed around a SPEED change")
    changed_at = edges[change_crossing - 1][0]
    rises = [t for t, sense in edges if sense > 0]
    codes = [(end, end - start) for start, end in zip(rises, rises[1:]) if end > changed_at]
    if len(codes) < 3:
        raise BenchError(f"{len(codes)} periods after the SPEED change, 3 needed")
    final = codes[-1][1]
    if abs(codes[-2][1] - final) > SETTLED * final:
        raise BenchError("the last two periods after the SPEED change still differ")
    unsettled = sum(abs(period - final) > SETTLED * final for _, period in codes)
    return [period for _, period in codes], unsettled


def check_log(text, name):
    low = text.lower()
    for failure in FAILURES:
        if failure in low:
            raise BenchError(f"ngspice failed at {name}: {failure}")


def parse_current(text):
    found = re.findall(r"^isns_amps\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one sensing current, found {len(found)}")
    try:
        current = float(found[0])
    except ValueError:
        raise BenchError(f"sensing current {found[0]!r} is not a number") from None
    if not current > 0.0:
        raise BenchError(f"sensing current {current!r} is not positive")
    return current


# decks

def bank_node(netlist_text):
    """Path of bank A's 1x plate: a drawn core's extraction flattens xbank.ca into xbank_ca."""
    body = re.search(r"^\.subckt\s+osc_core\b(.*?)^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise BenchError("the netlist holds no osc_core")
    if re.search(r"\bxbank_ca\b", body.group(1), re.IGNORECASE):
        return "xcore.xbank_ca"
    if re.search(r"^x\S*\s.*\bcap_bank\b", body.group(1), re.MULTILINE | re.IGNORECASE):
        return "xcore.xbank.ca"
    raise BenchError("osc_core holds neither a cap_bank instance nor an extracted xbank_ca")


def corner_header(text, temp, vdd):
    """The signoff header with this point's temperature and supply."""
    lines = []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".temp") or low.startswith(".param vdd"):
            continue
        lines.append(line)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines)


def supply_ramp(vdd, steps=RAMP_STEPS, rise=RAMP_END):
    """The supply ramp in steps, so the solver cannot stride across it."""
    points = ["0 0"] + [f"{rise * k / steps:g} {vdd * k / steps:g}" for k in range(1, steps + 1)]
    return "pwl(" + " ".join(points) + ")"


def step_divisors(process):
    """Largest time step as fractions of the 1x period, one for each attempt.

    A run that stops with "timestep too small" at a regenerative edge is run again with a
    smaller step, because the stop depends on the step sequence. At ss the comparator's
    release after its first trip stopped the solver at 1/200, and further attempts there
    (1/1000, 1/1250, 1/1600) stopped at the same ready edge, so ss gets one. The fast
    corner's 25 C calibration run of the line bench stopped at 1/200 and 1/320 just after
    the supply ramp and completed at 1/512.
    """
    if process == "ss":
        return (800,)
    return (200, 320, 512)


def ramp_time_estimate(current, temp):
    """Expected 1x period from the sensing current, with VPTAT proportional to T."""
    return 2 * UNIT_CAP * VPTAT_37C * (temp + KELVIN) / (37.0 + KELVIN) / current


def run_key(deck, netlist):
    """Name of a deck's run in the store, from the deck and the cells it includes.

    Comment lines of the netlist are left out, because signoff heads each bench's copy of
    the same cells with the bench's name.
    """
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None
    body = "\n".join(line for line in cells.splitlines() if not line.startswith("*"))
    digest = hashlib.sha256(body.encode()).hexdigest()
    return hashlib.sha256(deck.replace(str(netlist), digest).encode()).hexdigest()[:24]


def default_store():
    return Path(os.environ.get("SENSOR_RUNS", ROOT / "build" / "sensor_runs"))


class Runner:
    def __init__(self, workdir, header, netlist, process, workers=2, bank_node="xcore.xbank.ca",
                 store=None):
        self.workdir = Path(workdir)
        self.store = Path(store) if store else None
        self.header = header
        self.netlist = netlist
        self.process = process
        self.workers = workers
        self.bank_node = bank_node
        self.retries = {}
        self.lock = threading.Lock()
        self.abandoned = threading.Event()
        self.running = set()

    def ngspice(self, deck, name):
        """Run a deck in its own folder, or take its result from the run store.

        Benches of one corner share most of their runs (the corner's own point in both
        speeds, the calibration points), so with a store each deck runs once: the first
        bench to ask runs it and the others wait for its result, a stop included. A run
        ended because its bench gave up leaves no result, so the next bench runs it.
        """
        if self.store is None:
            path = self.workdir / name
            path.mkdir(parents=True, exist_ok=True)
            return self.run_in(path, deck, name)
        path = self.store / run_key(deck, self.netlist)
        path.mkdir(parents=True, exist_ok=True)
        self.link(path, name)
        with self.claim(path, name):
            status = path / "status"
            if status.exists():
                state, _, message = status.read_text().partition("\n")
                if state == "done":
                    return path, (path / "run.log").read_text()
                raise BenchError(message)
            try:
                result = self.run_in(path, deck, name)
            except BenchError as error:
                if not self.abandoned.is_set():
                    status.write_text(f"stopped\n{error}")
                raise
            status.write_text("done\n")
            return result

    def link(self, path, name):
        """The bench's own folder names the run it used."""
        self.workdir.mkdir(parents=True, exist_ok=True)
        entry = self.workdir / name
        if entry.is_symlink():
            entry.unlink()
        if not entry.exists():
            entry.symlink_to(path.resolve(), target_is_directory=True)

    @contextmanager
    def claim(self, path, name):
        with (path / "lock").open("w") as handle:
            while True:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    break
                except BlockingIOError:
                    if self.abandoned.wait(1.0):
                        raise BenchError(f"{name} not started, because another run of the bench "
                                         "stopped") from None
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def run_in(self, path, deck, name):
        (path / "run.sp").write_text(deck)
        with self.lock:
            if self.abandoned.is_set():
                raise BenchError(f"{name} not started, because another run of the bench stopped")
            run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=path, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            self.running.add(run)
        try:
            text, _ = run.communicate()
        finally:
            with self.lock:
                self.running.discard(run)
        (path / "run.log").write_text(text)
        if self.abandoned.is_set() and run.returncode != 0:
            raise BenchError(f"{name} ended, because another run of the bench stopped")
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode} at {name}")
        check_log(text, name)
        return path, text

    def abandon(self):
        """End every run of the bench, once one has stopped and the bench can give no figure."""
        with self.lock:
            self.abandoned.set()
            for run in self.running:
                run.kill()

    def estimate(self, point):
        deck = ESTIMATE_DECK.format(temp=f"{point.temp:g}", vdd=f"{point.vdd:g}",
                                    header=corner_header(self.header, point.temp, point.vdd),
                                    root=ROOT, cas=f"{point.vdd - 0.42:g}",
                                    mid=f"{point.vdd - 0.12:g}", low=f"{point.vdd - 0.25:g}")
        _, text = self.ngspice(deck, point.name + "_estimate")
        current = parse_current(text)
        return ramp_time_estimate(current, point.temp), current

    def simulate(self, point, crossings_wanted=PERIOD_CROSSINGS):
        period_1x, current = self.estimate(point)
        units = 1 + 3 * point.speed
        preset = ""
        if point.restart:
            preset = f".ic v({self.bank_node})={point.vdd:g} v(cmp)={point.vdd:g}"
        half = f"{point.vdd / 2:g}"
        if point.change_after:
            other = 1 - point.speed
            units = 4
            wait = "\n".join([
                CROSSING_WAIT.format(crossings=point.change_after, half=half),
                SPEED_CHANGE.format(delay=f"{point.change_share * (1 + 3 * point.speed) * period_1x / 2:.4g}",
                                    volts=f"{point.vdd * other:g}"),
                CROSSING_WAIT.format(crossings=crossings_wanted, half=half),
            ])
            crossings_wanted += point.change_after
        else:
            wait = CROSSING_WAIT.format(crossings=crossings_wanted, half=half)
        stops = []
        for attempt, divisor in enumerate(step_divisors(self.process)):
            deck = SENSOR_DECK.format(
                temp=f"{point.temp:g}", vdd=f"{point.vdd:g}", speed=point.speed,
                header=corner_header(self.header, point.temp, point.vdd), netlist=self.netlist,
                ramp=supply_ramp(point.vdd), speed_volts=f"{point.vdd * point.speed:g}",
                preset=preset, ramp_end=f"{RAMP_END:g}", abstol=f"{current * ABSTOL_SHARE:.2g}",
                reltol=f"{RELTOL:g}", trtol=f"{TRTOL:g}",
                tstep=f"{period_1x / divisor:.4g}",
                tstop=f"{RAMP_END + (crossings_wanted / 2 + 3) * units * period_1x:.4g}",
                wait=wait,
            )
            name = point.name if attempt == 0 else f"{point.name}_retry{attempt}"
            try:
                path, _ = self.ngspice(deck, name)
            except BenchError as error:
                stops.append(f"1/{divisor}: {error}")
                continue
            self.retries[point] = attempt
            return read_wave(path / "wave.txt")
        raise BenchError(f"{point.name} stopped at every step size ({'; '.join(stops)})")

    def period(self, point):
        return period_and_duty(self.simulate(point), point.vdd / 2)[0]

    def map(self, function, points):
        """function at every point; the first failure ends the other runs."""
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            futures = {point: pool.submit(function, point) for point in points}
            done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
            failed = [future for future in done if future.exception() is not None]
            if failed:
                self.abandon()
                raise failed[0].exception()
            return {point: future.result() for point, future in futures.items()}


# trim arithmetic

def trim_readings(periods, cal_temps=CAL_TEMPS, check_temps=TRIM_CHECK_TEMPS):
    """Trimmed reading in Celsius at each check temperature, from periods by temperature."""
    trim = fit(*[(temp + KELVIN, periods[temp]) for temp in cal_temps])
    return {temp: solve_temperature(trim, periods[temp]) - KELVIN for temp in check_temps}


def trim_errors(periods, cal_temps=CAL_TEMPS, check_temps=TRIM_CHECK_TEMPS):
    """|T_fit - T| in kelvin at each check temperature."""
    readings = trim_readings(periods, cal_temps, check_temps)
    return {temp: abs(reading - temp) for temp, reading in readings.items()}


def line_spread(cal_periods, line_periods, cal_temps=CAL_TEMPS):
    """Spread of the trimmed temperature over supply, in kelvin, and each reading."""
    trim = fit(*[(temp + KELVIN, cal_periods[temp]) for temp in cal_temps])
    readings = {vdd: solve_temperature(trim, period) - KELVIN
                for vdd, period in line_periods.items()}
    return max(readings.values()) - min(readings.values()), readings


def temp_coefficient(period_at, period_step, temp_at, temp_step):
    """-dlnP/dT in %/C between two temperatures."""
    return -100.0 * np.log(period_at / period_step) / (temp_at - temp_step)


def step_towards_35(temp):
    return temp - 2.0 if temp >= 35.0 else temp + 2.0


def speed_name(speed):
    return f"{1 + 3 * speed}x"


# benches

def bench_func(runner, temp, vdd):
    other = step_towards_35(temp)
    periods = runner.map(runner.period, [Point(t, vdd, s) for s in SPEEDS for t in (temp, other)])
    worst = None
    for speed in SPEEDS:
        rate = temp_coefficient(periods[Point(temp, vdd, speed)], periods[Point(other, vdd, speed)],
                                temp, other)
        print(f"period_{speed_name(speed)}_us = {1e6 * periods[Point(temp, vdd, speed)]:.4f}")
        print(f"tc_{speed_name(speed)} = {rate:.4f}")
        worst = rate if worst is None else min(worst, rate)
    print(f"tc_pct_per_c = {worst:.4f}")


def bench_ratio(runner, temp, vdd):
    waves = runner.map(runner.simulate, [Point(temp, vdd, speed) for speed in SPEEDS])
    periods = {}
    worst_edges = None
    for speed in SPEEDS:
        wave = waves[Point(temp, vdd, speed)]
        periods[speed] = period_and_duty(wave, vdd / 2)[0]
        edges = edges_per_rise(wave, vdd / 2)
        print(f"period_{speed_name(speed)}_us = {1e6 * periods[speed]:.4f}")
        print(f"edges_{speed_name(speed)} = {edges:.4f}")
        if worst_edges is None or abs(edges - 1) > abs(worst_edges - 1):
            worst_edges = edges
    print(f"speed_ratio = {periods[1] / periods[0]:.5f}")
    print(f"edges_per_cmp = {worst_edges:.4f}")


def bench_lowv(runner, temp, vdd):
    waves = runner.map(runner.simulate, [Point(temp, vdd, speed) for speed in SPEEDS])
    for speed in SPEEDS:
        period, duty = period_and_duty(waves[Point(temp, vdd, speed)], vdd / 2)
        print(f"period_{speed_name(speed)}_us = {1e6 * period:.4f}")
        print(f"duty_{speed_name(speed)}_pct = {duty:.4f}")


def bench_power(runner, temp, vdd):
    wave = runner.simulate(Point(temp, vdd, 0))
    edges = crossings(wave.time, wave.out, vdd / 2, RAMP_END)
    period, _ = period_and_duty(wave, vdd / 2)
    power = supply_power(wave, vdd, edges[0][0], edges[2][0])
    print(f"period_1x_us = {1e6 * period:.4f}")
    print(f"current_na = {1e9 * power / vdd:.4f}")
    print(f"total_nw = {1e9 * power:.4f}")


def bench_startup(runner, temp, vdd):
    points = [Point(temp, vdd, 0), Point(temp, vdd, 1), Point(temp, vdd, 0, restart=True)]
    waves = runner.map(lambda point: runner.simulate(point, STARTUP_CROSSINGS), points)
    ends = {}
    for point in points:
        ends[point], expected = first_period_end(waves[point], vdd / 2)
        print(f"expected_{point.name}_us = {1e6 * expected:.4f}")
    first_1x, first_4x = ends[points[0]], ends[points[1]]
    print(f"first_1x = {first_1x:.4f}")
    print(f"first_4x = {first_4x:.4f}")
    print(f"first_end_periods = {max(first_1x, first_4x):.4f}")
    print(f"restart_periods = {ends[points[2]]:.4f}")


def bench_trim(runner, temp, vdd, table=None, speeds=SPEEDS):
    temps = sorted(set(CAL_TEMPS + TRIM_CHECK_TEMPS))
    periods = runner.map(runner.period, [Point(t, vdd, s) for s in speeds for t in temps])
    worst = 0.0
    rows = []
    for speed in speeds:
        speed_periods = {t: periods[Point(t, vdd, speed)] for t in temps}
        for t in temps:
            print(f"period_{speed_name(speed)}_{t:g}c_us = {1e6 * speed_periods[t]:.3f}")
        readings = trim_readings(speed_periods)
        errors = trim_errors(speed_periods)
        for t, error in errors.items():
            print(f"reading_{speed_name(speed)}_{t:g}c = {readings[t]:.4f}")
            print(f"err_{speed_name(speed)}_{t:g}c = {error:.4f}")
            rows.append({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                         "seed": os.environ.get("SIGNOFF_SEED", ""), "speed": speed_name(speed),
                         "temp_c": f"{t:g}", "period_us": f"{1e6 * speed_periods[t]:.4f}",
                         "reading_c": f"{readings[t]:.4f}", "error_c": f"{readings[t] - t:.4f}"})
        worst = max(worst, max(errors.values()))
    print(f"err_max_c = {worst:.4f}")
    if table:
        append_rows(table, rows)


def append_rows(table, rows):
    """Append rows to a CSV file, with its header if the file is new.

    Samples run in parallel, so the file is locked while it is read and written.
    """
    with Path(table).open("a", newline="") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        if handle.tell() == 0:
            writer.writeheader()
        writer.writerows(rows)


def parse_speeds(text):
    """Speeds named as in "1x,4x"."""
    names = text.split(",")
    speeds = tuple(speed for speed in SPEEDS if speed_name(speed) in names)
    if not speeds or len(speeds) != len(names):
        raise BenchError(f"speeds {text!r} name no speed or an unknown one")
    return speeds


def bench_line(runner, temp, vdd):
    points = [Point(t, LINE_CAL_SUPPLY, s) for s in SPEEDS for t in CAL_TEMPS]
    points += [Point(LINE_TEMP, v, s) for s in SPEEDS for v in LINE_SUPPLIES]
    periods = runner.map(runner.period, points)
    span = max(LINE_SUPPLIES) - min(LINE_SUPPLIES)
    worst = 0.0
    for speed in SPEEDS:
        spread, readings = line_spread(
            {t: periods[Point(t, LINE_CAL_SUPPLY, speed)] for t in CAL_TEMPS},
            {v: periods[Point(LINE_TEMP, v, speed)] for v in LINE_SUPPLIES},
        )
        for v, reading in readings.items():
            print(f"reading_{speed_name(speed)}_{round(1000 * v)}mv = {reading:.4f}")
        print(f"sens_{speed_name(speed)} = {spread / span:.4f}")
        worst = max(worst, spread / span)
    print(f"sens_c_per_v = {worst:.4f}")


def bench_sweep(runner, temp, vdd, table=None):
    """Period, duty and supply current from 0 to 70 C at the corner's supply."""
    points = [Point(t, vdd, s) for s in SPEEDS for t in SWEEP_TEMPS]

    def measure(point):
        try:
            wave = runner.simulate(point)
            period, duty = period_and_duty(wave, vdd / 2)
            edges = crossings(wave.time, wave.out, vdd / 2, RAMP_END)
            power = supply_power(wave, vdd, edges[0][0], edges[2][0])
            return {"status": "completed", "period_us": 1e6 * period, "duty_pct": duty,
                    "current_na": 1e9 * power / vdd}
        except BenchError as error:
            return {"status": f"failed: {error}"}

    results = runner.map(measure, points)
    rows = []
    for point in points:
        row = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": f"{point.temp:g}",
               "vdd": f"{vdd:g}", "speed": speed_name(point.speed)}
        result = results[point]
        row["status"] = result["status"]
        for key in ("period_us", "duty_pct", "current_na"):
            row[key] = f"{result[key]:.5g}" if key in result else ""
        rows.append(row)
        print(" ".join(str(value) for value in row.values()))
    if table:
        append_rows(table, rows)
    failed = sum(row["status"] != "completed" for row in rows)
    print(f"runs_failed = {failed}")
    return failed


def bench_speedchange(runner, temp, vdd, table=None):
    """SPEED changed in either half of a period, both ways, and the periods the counter reads."""
    points = [Point(temp, vdd, speed, change_after=after, change_share=0.4)
              for speed in SPEEDS for after in (3, 4)]
    waves = runner.map(lambda point: runner.simulate(point, CHANGE_CROSSINGS), points)
    rows = []
    worst = 0
    for point in points:
        wave = waves[point]
        codes, unsettled = codes_after_change(wave, vdd / 2, point.change_after)
        edges = crossings(wave.time, wave.out, vdd / 2, RAMP_END)
        half = "high" if edges[point.change_after - 1][1] > 0 else "low"
        change = f"{speed_name(point.speed)}_to_{speed_name(1 - point.speed)}"
        print(f"codes_{change}_out_{half}_us = " + " ".join(f"{1e6 * code:.3f}" for code in codes))
        print(f"unsettled_{change}_out_{half} = {unsettled}")
        worst = max(worst, unsettled)
        for index, code in enumerate(codes, 1):
            rows.append({"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": f"{temp:g}",
                         "vdd": f"{vdd:g}", "change": change, "out_at_change": half,
                         "code": index, "period_us": f"{1e6 * code:.4f}",
                         "settled": "yes" if abs(code - codes[-1]) <= SETTLED * codes[-1] else "no"})
    print(f"unsettled_max = {worst}")
    if table:
        with Path(table).open("w", newline="") as handle:
            handle.write("# written by benches/sensor.py speedchange\n")
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)


BENCHES = {
    "func": bench_func, "ratio": bench_ratio, "lowv": bench_lowv, "power": bench_power,
    "startup": bench_startup, "trim": bench_trim, "line": bench_line,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["sweep", "speedchange"])
    parser.add_argument("--table", help="sweep, trim and speedchange: CSV file for the rows")
    parser.add_argument("--speeds", default="1x,4x", help="trim only: the speeds to run")
    args = parser.parse_args(argv)
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        node = bank_node(Path(netlist).read_text())
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    runner = Runner(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    netlist, os.environ.get("SIGNOFF_PROCESS", ""),
                    workers=int(os.environ.get("SENSOR_WORKERS", "2")), bank_node=node,
                    store=default_store())
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if args.bench == "sweep":
            return 1 if bench_sweep(runner, temp, vdd, args.table) else 0
        if args.bench == "speedchange":
            bench_speedchange(runner, temp, vdd, args.table)
            return 0
        if args.bench == "trim":
            bench_trim(runner, temp, vdd, args.table, parse_speeds(args.speeds))
            return 0
        BENCHES[args.bench](runner, temp, vdd)
    except (BenchError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"runs_retried = {sum(attempt > 0 for attempt in runner.retries.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
