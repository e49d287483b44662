"""Whole-sensor transients for the sign-off benches and the recorded sweeps."""

import argparse
import csv
import fcntl
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "benches"))

from ensign_trim import KELVIN, TrimError, fit, solve_temperature  # noqa: E402
from ptat import LOADS as GENERATOR_LOADS  # noqa: E402

RAMP_END = 100e-6
RAMP_STEPS = 10
UNIT_CAP = 0.505e-12
CAL_TEMPS = (25.0, 50.0)
TRIM_CHECK_TEMPS = (20.0, 37.0, 60.0)
LINE_SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.32)
LINE_TEMP = 37.0
SWEEP_TEMPS = tuple(float(temp) for temp in range(0, 71, 10))
SPEEDS = (0, 1)


@dataclass(frozen=True)
class Tolerances:
    """Solver tolerances of a whole-sensor transient; abstol as a share of I_S where given."""
    name: str
    reltol: float
    trtol: float
    abstol: float = 0.0
    abstol_share: float = 0.0

    def abstol_for(self, current):
        return self.abstol_share * current if self.abstol_share else self.abstol


# on the extracted core at tt and 37 C, reltol 2e-4 with trtol 3 moved the 1x period by
# 0.04 % and the power by 0.2 % from reltol 1e-4 with trtol 1, in half the time; reltol
# 5e-4 let a latch flip within one long step at ss, and trtol 7 gave a second PHI edge
TOLERANCES = {
    "bench": Tolerances("bench", reltol=2e-4, trtol=3, abstol_share=1e-3),
    "tight": Tolerances("tight", reltol=1e-4, trtol=1, abstol=1e-15),
}


@dataclass(frozen=True)
class Attempt:
    """One try of a run: tolerance set, largest step as a fraction of the 1x period, and
    whether breakpoints 1 us apart are laid across the generator's ready edge."""
    tolerances: str
    divisor: float
    window: bool = False

    @property
    def label(self):
        return f"{self.tolerances} 1/{self.divisor:g}" + (" window" if self.window else "")


# a run stopped by the solver is run again with the next attempt, because at an event the
# stop depends on the step sequence; at ss most stops fall on the ready edge, which the
# breakpoint window carries more often, and the tight set comes every third attempt for the
# cases that one set stops at every step (design notes, "Attempt sequence at the slow corner")
ATTEMPTS = {
    "ss": (Attempt("bench", 800, True), Attempt("bench", 797, True), Attempt("tight", 801, True),
           Attempt("bench", 803, True), Attempt("bench", 400, True), Attempt("tight", 402, True),
           Attempt("bench", 806), Attempt("bench", 794, True), Attempt("tight", 796, True),
           Attempt("bench", 810, True), Attempt("bench", 402), Attempt("tight", 805, True)),
}
# at tt and fast the tight set follows three steps of the bench set, because trtol 3 stopped
# the comparator bench at the comparator's releases at every step of the bench set
DEFAULT_ATTEMPTS = (Attempt("bench", 200), Attempt("bench", 320), Attempt("bench", 512),
                    Attempt("tight", 201), Attempt("tight", 323), Attempt("bench", 203, True))

# breakpoints across the ready edge: spacing and the window's half-width
WINDOW_STEP = 1e-6
WINDOW_HALF = 0.25e-3

# the full period that the rows read, counted from the first after the ramp; at tt and
# fast the first period is still settling, at ss a further period costs 47 ms of simulated
# time in 1x and 190 ms in 4x (design notes, "First period after the ramp")
SETTLED_PERIOD = {"ss": 0}
DEFAULT_SETTLED_PERIOD = 1

# crossings of OUT after the supply ramp that a start-up run and a SPEED change wait for
STARTUP_CROSSINGS = 5
CHANGE_CROSSINGS = 10

# a period within this share of the new speed's own counts as settled after a SPEED change
SETTLED = 2e-3

# the generator alone, for the run's time step and ready edge: RDY rose 42 ms after the
# ramp in one mismatch sample at ss, so the run may be long, and it ends a little after RDY
GENERATOR_STOP = 200e-3
GENERATOR_STEPS = (5e-6, 4.7e-6, 5.3e-6, 2e-6, 8e-6)
GENERATOR_AFTER_READY = 4e-3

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

GENERATOR_DECK = """\
ensign-therm generator settling, {temp} C, {vdd} V
{header}
.include {netlist}
xptat vdd 0 vptat vcas rdy ptat_gen
{loads}
.control
set num_threads=1
save v(vptat) v(vcas) v(rdy) v(vdd)
stop when v(rdy) > {half}
tran {tstep} {tstop} uic
let ready_at = time[length(time)-1]
if ready_at < {tstop}
  let settled_at = ready_at + {after_ready}
  set settled_at = "$&settled_at"
  delete all
  stop when time > $settled_at
  resume
end
wrdata generator.txt v(vptat) v(vcas) v(rdy) v(vdd)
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
{window}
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


class SolverStop(BenchError):
    """ngspice gave up on the time step, which another step sequence may pass."""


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


def read_columns(path, count):
    """The time axis and value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3:
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"{2 * count} columns wanted")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise BenchError(f"{path} holds a broken time axis or a non-finite value")
    return [time] + [data[:, 2 * k + 1] for k in range(count)]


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


def settled_period(wave, half, index, after=RAMP_END):
    """Full period of OUT number index after the ramp (0 is the first), with its start, end
    and high share in %."""
    edges = crossings(wave.time, wave.out, half, after)
    wanted = 2 * index + 3
    if len(edges) < wanted:
        raise BenchError(f"OUT crossed half supply {len(edges)} times after the ramp, "
                         f"{wanted} needed")
    (first, sense), (middle, _), (last, _) = edges[2 * index:2 * index + 3]
    period = last - first
    high = middle - first if sense > 0 else last - middle
    return period, first, last, 100.0 * high / period


def full_periods(wave, half, after=RAMP_END):
    """Every full period of OUT after the ramp, between like edges, in order."""
    times = [t for t, _ in crossings(wave.time, wave.out, half, after)]
    return [end - start for start, end in zip(times[::2], times[2::2])]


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
    if "timestep too small" in low:
        where = re.search(r"timestep too small; time = ([-+0-9.e]+)", low)
        raise SolverStop(f"ngspice failed at {name}: timestep too small"
                         + (f" at {float(where.group(1)):.4g} s" if where else ""))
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


def attempts(process):
    return ATTEMPTS.get(process, DEFAULT_ATTEMPTS)


def settled_index(process):
    return SETTLED_PERIOD.get(process, DEFAULT_SETTLED_PERIOD)


def period_crossings(process):
    """OUT crossings after the ramp that a run must reach for its settled period."""
    return 2 * settled_index(process) + 3


def breakpoint_window(centre, step=WINDOW_STEP, half=WINDOW_HALF):
    """A bench-only source whose corners are breakpoints every step across centre."""
    start = max(centre - half, RAMP_END)
    count = int(round((centre + half - start) / step))
    times = [start + k * step for k in range(count + 1)]
    points = " ".join(f"{t:.7g} 0" for t in times)
    lines = [f"vbreak break 0 pwl(0 0 {points})", "rbreak break 0 1g"]
    return "\n".join(lines)


@dataclass(frozen=True)
class Estimate:
    """The sensing current and the generator's levels at one temperature and supply."""
    current: float
    vptat: float
    vcas: float
    ready: float

    @property
    def period_1x(self):
        return 2 * UNIT_CAP * self.vptat / self.current


def generator_levels(time, vptat, vcas, ready, vdd):
    """VPTAT and VCAS over the last quarter of the generator's run, and RDY's last rise,
    which at the fast corner comes during the supply ramp."""
    if time.size < 3 or time[-1] <= RAMP_END:
        raise BenchError("the generator's run ends before the supply ramp does")
    rises = [t for t, sense in crossings(time, ready, vdd / 2) if sense > 0]
    if not rises or ready[-1] < vdd / 2:
        raise BenchError(f"RDY is low at the end of the generator's run ({time[-1]:g} s)")
    window = time >= 0.75 * time[-1]
    level = float(np.mean(vptat[window]))
    if not 0.05 < level < vdd:
        raise BenchError(f"VPTAT settled at {level:g} V")
    return level, float(np.mean(vcas[window])), rises[-1]


class Runner:
    def __init__(self, workdir, header, netlist, process, workers=2, bank_node="xcore.xbank.ca"):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.process = process
        self.workers = workers
        self.bank_node = bank_node
        self.retries = {}
        self.lock = threading.Lock()
        self.abandoned = threading.Event()
        self.running = set()
        self.estimates = {}
        self.cpu_seconds = 0.0

    def ngspice(self, deck, name):
        """Run a deck in a folder of its own under the bench's folder, and add up its CPU time."""
        if self.abandoned.is_set():
            raise BenchError(f"{name} not started, because another run of the bench stopped")
        path = self.workdir / name
        path.mkdir(parents=True, exist_ok=True)
        (path / "run.sp").write_text(deck)
        with (path / "run.log").open("w") as log:
            with self.lock:
                if self.abandoned.is_set():
                    raise BenchError(f"{name} not started, because another run of the bench "
                                     "stopped")
                run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=path, stdout=log,
                                       stderr=subprocess.STDOUT)
                self.running.add(run)
            try:
                _, status, usage = os.wait4(run.pid, 0)
                run.returncode = os.waitstatus_to_exitcode(status)
            finally:
                with self.lock:
                    self.running.discard(run)
            with self.lock:
                self.cpu_seconds += usage.ru_utime + usage.ru_stime
        text = (path / "run.log").read_text(errors="replace")
        if self.abandoned.is_set() and run.returncode != 0:
            raise BenchError(f"{name} ended, because another run of the bench stopped")
        check_log(text, name)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode} at {name}")
        return path, text

    def abandon(self):
        """End every run of the bench, once one has stopped and the bench can give no figure."""
        with self.lock:
            self.abandoned.set()
            for run in self.running:
                if run.returncode is None:
                    run.kill()

    def estimate(self, point):
        """The point's own sensing current, VPTAT and ready edge, from the generator alone
        and the sensing pair alone, once for each temperature and supply."""
        key = (point.temp, point.vdd)
        with self.lock:
            if key not in self.estimates:
                self.estimates[key] = (threading.Lock(), [])
            key_lock, found = self.estimates[key]
        with key_lock:
            if not found:
                found.append(self.measure_estimate(point))
            return found[0]

    def measure_estimate(self, point):
        name = f"t{point.temp:g}_v{point.vdd:g}".replace(".", "p").replace("-", "m")
        header = corner_header(self.header, point.temp, point.vdd)
        stops = []
        for number, step in enumerate(GENERATOR_STEPS):
            deck = GENERATOR_DECK.format(temp=f"{point.temp:g}", vdd=f"{point.vdd:g}",
                                         header=header, netlist=self.netlist,
                                         loads=GENERATOR_LOADS, tstep=f"{step:g}",
                                         tstop=f"{GENERATOR_STOP:g}", half=f"{point.vdd / 2:g}",
                                         after_ready=f"{GENERATOR_AFTER_READY:g}")
            suffix = f"_retry{number}" if number else ""
            try:
                path, _ = self.ngspice(deck, f"{name}_generator{suffix}")
                break
            except SolverStop as error:
                stops.append(f"{step:g} s: {error}")
        else:
            raise BenchError(f"the generator alone stopped at every step ({'; '.join(stops)})")
        data = read_columns(path / "generator.txt", 4)
        vptat, vcas, ready = generator_levels(data[0], data[1], data[2], data[3], point.vdd)
        deck = ESTIMATE_DECK.format(temp=f"{point.temp:g}", vdd=f"{point.vdd:g}", header=header,
                                    root=ROOT, cas=f"{vcas:.6g}",
                                    mid=f"{point.vdd - 0.12:g}", low=f"{point.vdd - 0.25:g}")
        _, text = self.ngspice(deck, name + "_estimate")
        return Estimate(parse_current(text), vptat, vcas, ready)

    def deck(self, point, estimate, attempt, crossings_wanted):
        tolerances = TOLERANCES[attempt.tolerances]
        period_1x = estimate.period_1x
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
                SPEED_CHANGE.format(
                    delay=f"{point.change_share * (1 + 3 * point.speed) * period_1x / 2:.4g}",
                    volts=f"{point.vdd * other:g}"),
                CROSSING_WAIT.format(crossings=crossings_wanted, half=half),
            ])
            crossings_wanted += point.change_after
        else:
            wait = CROSSING_WAIT.format(crossings=crossings_wanted, half=half)
        window = breakpoint_window(estimate.ready) if attempt.window else ""
        return SENSOR_DECK.format(
            temp=f"{point.temp:g}", vdd=f"{point.vdd:g}", speed=point.speed,
            header=corner_header(self.header, point.temp, point.vdd), netlist=self.netlist,
            ramp=supply_ramp(point.vdd), speed_volts=f"{point.vdd * point.speed:g}",
            preset=preset, window=window, ramp_end=f"{RAMP_END:g}",
            abstol=f"{tolerances.abstol_for(estimate.current):.2g}",
            reltol=f"{tolerances.reltol:g}", trtol=f"{tolerances.trtol:g}",
            tstep=f"{period_1x / attempt.divisor:.5g}",
            tstop=f"{estimate.ready + (crossings_wanted / 2 + 3) * units * period_1x:.4g}",
            wait=wait,
        )

    def simulate(self, point, crossings_wanted=None):
        """The point's wave, from the first attempt that the solver carries through."""
        if crossings_wanted is None:
            crossings_wanted = period_crossings(self.process)
        estimate = self.estimate(point)
        stops = []
        for number, attempt in enumerate(attempts(self.process)):
            deck = self.deck(point, estimate, attempt, crossings_wanted)
            name = point.name if number == 0 else f"{point.name}_retry{number}"
            try:
                path, _ = self.ngspice(deck, name)
            except SolverStop as error:
                stops.append(f"{attempt.label}: {error}")
                continue
            self.retries[point] = number
            return read_wave(path / "wave.txt")
        self.retries[point] = len(stops)
        raise BenchError(f"{point.name} stopped at every attempt ({'; '.join(stops)})")

    def period(self, point):
        return settled_period(self.simulate(point), point.vdd / 2, settled_index(self.process))[0]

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

def worst_edges(values):
    """The value furthest from one."""
    return max(values, key=lambda value: abs(value - 1))


def bench_sensor(runner, temp, vdd):
    """The corner's own point and the one 2 C towards 35 C, in both speeds, from the ramp."""
    other = step_towards_35(temp)
    index = settled_index(runner.process)
    own = max(STARTUP_CROSSINGS, period_crossings(runner.process))
    points = [Point(t, vdd, s) for s in SPEEDS for t in (temp, other)]
    waves = runner.map(
        lambda point: runner.simulate(point, own if point.temp == temp else None), points)
    half = vdd / 2
    periods, ends, edges = {}, {}, {}
    for point in points:
        periods[point] = settled_period(waves[point], half, index)
        edges[point] = edges_per_rise(waves[point], half)
    rates = []
    for speed in SPEEDS:
        name = speed_name(speed)
        at, step = Point(temp, vdd, speed), Point(other, vdd, speed)
        rate = temp_coefficient(periods[at][0], periods[step][0], temp, other)
        ends[speed], expected = first_period_end(waves[at], half)
        print(f"period_{name}_us = {1e6 * periods[at][0]:.4f}")
        print(f"period_{name}_{other:g}c_us = {1e6 * periods[step][0]:.4f}")
        for number, value in enumerate(full_periods(waves[at], half), 1):
            print(f"period_{name}_n{number}_us = {1e6 * value:.4f}")
        print(f"duty_{name}_pct = {periods[at][3]:.4f}")
        print(f"tc_{name} = {rate:.4f}")
        print(f"first_{name} = {ends[speed]:.4f}")
        print(f"edges_{name} = {worst_edges([edges[at], edges[step]]):.4f}")
        rates.append(rate)
    wave_1x = waves[Point(temp, vdd, 0)]
    _, start, end, _ = periods[Point(temp, vdd, 0)]
    power = supply_power(wave_1x, vdd, start, end)
    print(f"tc_pct_per_c = {min(rates):.4f}")
    print(f"speed_ratio = {periods[Point(temp, vdd, 1)][0] / periods[Point(temp, vdd, 0)][0]:.5f}")
    print(f"current_na = {1e9 * power / vdd:.4f}")
    print(f"total_nw = {1e9 * power:.4f}")
    print(f"first_end_periods = {max(ends.values()):.4f}")
    print(f"edges_per_cmp = {worst_edges(list(edges.values())):.4f}")


def bench_restart(runner, temp, vdd):
    """Bank A charged to the supply and CMP high at the start, 1x."""
    point = Point(temp, vdd, 0, restart=True)
    wave = runner.simulate(point, STARTUP_CROSSINGS)
    end, expected = first_period_end(wave, vdd / 2)
    print(f"expected_1x_us = {1e6 * expected:.4f}")
    print(f"edges_1x = {edges_per_rise(wave, vdd / 2):.4f}")
    print(f"restart_periods = {end:.4f}")


def bench_lowv(runner, temp, vdd):
    waves = runner.map(runner.simulate, [Point(temp, vdd, speed) for speed in SPEEDS])
    index = settled_index(runner.process)
    for speed in SPEEDS:
        period, _, _, duty = settled_period(waves[Point(temp, vdd, speed)], vdd / 2, index)
        print(f"period_{speed_name(speed)}_us = {1e6 * period:.4f}")
        print(f"duty_{speed_name(speed)}_pct = {duty:.4f}")


def line_points(vdd, supplies=LINE_SUPPLIES):
    """Supplies of the line check other than the corner's own, which the check points hold."""
    return tuple(v for v in supplies if abs(v - vdd) > 1e-6)


def bench_trim(runner, temp, vdd, table=None, speeds=SPEEDS, supplies=LINE_SUPPLIES):
    """Trim at 25 and 50 C, check at 20, 37 and 60 C, and the 37 C reading over the supply,
    every point at the corner's supply unless it is a supply point."""
    temps = sorted(set(CAL_TEMPS + TRIM_CHECK_TEMPS))
    points = [Point(t, vdd, s) for s in speeds for t in temps]
    points += [Point(LINE_TEMP, v, s) for s in speeds for v in line_points(vdd, supplies)]
    periods = runner.map(runner.period, points)
    worst = 0.0
    worst_line = 0.0
    rows = []
    for speed in speeds:
        name = speed_name(speed)
        speed_periods = {t: periods[Point(t, vdd, speed)] for t in temps}
        for t in temps:
            print(f"period_{name}_{t:g}c_us = {1e6 * speed_periods[t]:.3f}")
        readings = trim_readings(speed_periods)
        errors = trim_errors(speed_periods)
        for t, error in errors.items():
            print(f"reading_{name}_{t:g}c = {readings[t]:.4f}")
            print(f"err_{name}_{t:g}c = {readings[t] - t:+.4f}")
            rows.append({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                         "seed": os.environ.get("SIGNOFF_SEED", ""), "speed": name,
                         "temp_c": f"{t:g}", "period_us": f"{1e6 * speed_periods[t]:.4f}",
                         "reading_c": f"{readings[t]:.4f}", "error_c": f"{readings[t] - t:.4f}"})
        worst = max(worst, max(errors.values()))
        if line_points(vdd, supplies):
            line_periods = {v: periods[Point(LINE_TEMP, v, speed)]
                            for v in line_points(vdd, supplies)}
            line_periods[vdd] = speed_periods[LINE_TEMP]
            spread, line_readings = line_spread(speed_periods, line_periods)
            span = max(line_periods) - min(line_periods)
            for v in sorted(line_readings):
                print(f"reading_{name}_{round(1000 * v)}mv = {line_readings[v]:.4f}")
            print(f"line_{name} = {spread / span:.4f}")
            worst_line = max(worst_line, spread / span)
    print(f"err_max_c = {worst:.4f}")
    if line_points(vdd, supplies):
        print(f"line_c_per_v = {worst_line:.4f}")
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


def bench_sweep(runner, temp, vdd, table=None):
    """Period, duty and supply current from 0 to 70 C at the corner's supply."""
    points = [Point(t, vdd, s) for s in SPEEDS for t in SWEEP_TEMPS]

    def measure(point):
        try:
            wave = runner.simulate(point)
            period, start, end, duty = settled_period(wave, vdd / 2,
                                                      settled_index(runner.process))
            power = supply_power(wave, vdd, start, end)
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


BENCHES = {"sensor": bench_sensor, "restart": bench_restart, "lowv": bench_lowv}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES) + ["trim", "sweep", "speedchange"])
    parser.add_argument("--table", help="sweep, trim and speedchange: CSV file for the rows")
    parser.add_argument("--speeds", default="1x,4x", help="trim only: the speeds to run")
    parser.add_argument("--no-line", action="store_true",
                        help="trim only: leave out the supply points of the line check")
    args = parser.parse_args(argv)
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        node = bank_node(Path(netlist).read_text())
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    runner = Runner(os.environ["SIGNOFF_DIR"], Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    netlist, os.environ.get("SIGNOFF_PROCESS", ""),
                    workers=int(os.environ.get("SENSOR_WORKERS", "2")), bank_node=node)
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if args.bench == "sweep":
            return 1 if bench_sweep(runner, temp, vdd, args.table) else 0
        if args.bench == "speedchange":
            bench_speedchange(runner, temp, vdd, args.table)
            return 0
        if args.bench == "trim":
            bench_trim(runner, temp, vdd, args.table, parse_speeds(args.speeds),
                       () if args.no_line else LINE_SUPPLIES)
            return 0
        BENCHES[args.bench](runner, temp, vdd)
    except (BenchError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"runs_retried = {sum(attempt > 0 for attempt in runner.retries.values())}")
        print(f"ngspice_cpu_s = {runner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
