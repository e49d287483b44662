"""Model bench: the real-number period model against the whole sensor at 37 C."""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
from sensor import KELVIN, BenchError, Point, Runner  # noqa: E402

MODEL = ROOT / "model" / "ensign_therm_model.sv"
MODEL_TOP = ROOT / "benches" / "model_top.sv"

TEMP_C = 37.0
T_REF = TEMP_C + KELVIN
FIT_TEMPS = (0.0, 70.0)
CURVE_TEMPS = tuple(float(temp) for temp in range(0, 71))
BLOCK_TEMPS = (0.0, TEMP_C, 70.0)
SPEEDS = sensor.SPEEDS

# ptat_gen runs until RDY has risen at slow, and VPTAT must hold within a share of its
# mean over the last quarter of the run
PTAT_STOP = 4e-3
PTAT_STEP = 1e-6
PTAT_SETTLED = 5e-4

# the core's ready edge and the comparator trips that the core run waits for after it:
# the first ramp starts from the clamped ramp node, then one ramp on each bank
CORE_READY = 150e-6
CORE_RISES = 3

# the run stops on its trips, so its stop time only bounds a dead core; at slow the ramp
# runs 1.34 times the estimate from UNIT_CAP, and a core with a bank unit too many twice it
CORE_SLACK = 3

# changes of OUT in the model run: the first at time zero, then three whole periods
MODEL_CHANGES = 8

# the per-block table: quantity, unit and scale from SI
BLOCK_QUANTITIES = (
    ("vptat", "mV", 1e3),
    ("i_s", "pA", 1e12),
    ("c_eff_1x", "fF", 1e15),
    ("c_eff_4x", "fF", 1e15),
    ("t_d_1x", "us", 1e6),
    ("t_d_4x", "us", 1e6),
    ("period_core_1x", "us", 1e6),
    ("period_core_4x", "us", 1e6),
)

# the core and toggle are instantiated here, so the ramp node and the cascode's current
# can be reached inside the extracted osc_core
CORE_DECK = """\
ensign-therm model parameters: osc_core with the schematic toggle, {temp} C, {vdd} V, speed {speed}
{header}
.include {netlist}
xcore vdd 0 vptat vcas cmp ga gb ra rb ja jb ha hb clr osc_core
xtoggle vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
xbuf vdd 0 phi out out_buf
cwire out 0 20f
vsup vdd 0 {ramp}

* bias and control inputs through source impedances, at the generator's own levels
bptat vptat_src 0 v='{vptat}*min(time/{ramp_end}, 1)'
rptat vptat_src vptat 100k
cptat vptat 0 1p
bcas vcas_src 0 v='max(v(vdd) - {vcas_drop}, 0)'
rcas vcas_src vcas 100k
ccas vcas 0 1p
vrdy rdy_src 0 pwl(0 0 {ready} 0 {ready_end} {vdd})
rrdy rdy_src rdy 10k
crdy rdy 0 5f
vspeed speed_src 0 {speed_volts}
rspeed speed_src speed 10k
cspeed speed 0 5f

.control
set num_threads=1
save v(xcore.ramp) v(cmp) {currents}
option abstol={abstol} reltol={reltol} trtol={trtol}
stop when time > {ready_end}
tran {tstep} {tstop} uic
repeat {rises}
  delete all
  let points = length(time)
  let level = v(cmp)[points-1]
  if level > {half}
    stop when v(cmp) < {half}
    resume
    delete all
  end
  stop when v(cmp) > {half}
  resume
end
delete all
stop when v(cmp) < {half}
resume
wrdata core.txt v(xcore.ramp) v(cmp) {currents}
.endc
.end
"""


@dataclass(frozen=True)
class Core:
    c_eff: float
    delay: float
    period: float
    current: float


@dataclass(frozen=True)
class Parameters:
    vptat: float
    vcas: float
    i_s: float
    b_s: float
    m_s: float
    c_eff: dict
    delay: dict

    def overrides(self, temp=TEMP_C):
        return {
            "C_EFF_1X": self.c_eff[0], "C_EFF_4X": self.c_eff[1], "T_REF": T_REF,
            "VPTAT_REF": self.vptat, "I_S_REF": self.i_s, "B_S": self.b_s,
            "M_S": self.m_s,
            "T_D_1X_REF": self.delay[0], "T_D_4X_REF": self.delay[1], "TEMP_C": temp,
        }


# measurements

def read_columns(path, count):
    """The value columns of an ngspice wrdata file, with its time axis."""
    time, *columns = sensor.read_columns(path, count)
    return time, columns


def settled_levels(time, vptat, vcas, ready, vdd):
    """VPTAT and VCAS averaged over the last quarter of the generator's run."""
    if time[-1] <= 0:
        raise BenchError("the generator's run holds no time")
    window = time >= 0.75 * time[-1]
    if window.sum() < 3:
        raise BenchError("too few samples in the last quarter of the generator's run")
    level = float(np.mean(vptat[window]))
    if not level > 0:
        raise BenchError(f"VPTAT settled at {level:g} V")
    spread = float(np.ptp(vptat[window])) / level
    if spread > PTAT_SETTLED:
        raise BenchError(f"VPTAT moves by {100 * spread:.3f} % over the last quarter of the run")
    if ready[-1] < vdd / 2:
        raise BenchError("RDY is low at the end of the generator's run")
    return level, float(np.mean(vcas[window]))


def integral(time, value, start, end):
    """Trapezoidal integral of a sampled value between two times."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(end, time, value)]))
    return float(np.trapezoid(values, points))


def core_figures(time, ramp, cmp, current, vptat, half, after=CORE_READY):
    """C_eff, t_d, period and mean current of the core from its first two ramps after a trip.

    The charge of a ramp is the cascode's current into RAMP integrated from the comparator
    trip that ended the previous ramp (the swap) to the crossing of VPTAT, and C_eff is
    that charge over VPTAT. RAMP's own charge drops out, since RAMP ends each ramp near
    VPTAT. t_d runs from that crossing to the next rising edge of CMP.
    """
    rises = [t for t, sense in sensor.crossings(time, cmp, half, after) if sense > 0]
    if len(rises) < 3:
        raise BenchError(f"CMP rose {len(rises)} times after the ready edge, 3 needed")
    charges, delays, ramp_times = [], [], []
    for start, end in zip(rises[:2], rises[1:3]):
        reset = [t for t, sense in sensor.crossings(time, ramp, vptat / 2, start) if sense < 0]
        if not reset or reset[0] >= end:
            raise BenchError(f"RAMP was not reset after the trip at {start:.6g} s")
        ups = [t for t, sense in sensor.crossings(time, ramp, vptat, reset[0])
               if sense > 0 and t < end]
        if not ups:
            raise BenchError(f"CMP rose at {end:.6g} s before RAMP reached VPTAT")
        crossing = ups[0]
        charges.append(integral(time, current, start, crossing))
        delays.append(end - crossing)
        ramp_times.append(crossing - start)
    if min(charges) <= 0:
        raise BenchError("the current into RAMP does not charge it")
    return Core(c_eff=float(np.mean(charges)) / vptat, delay=float(np.mean(delays)),
                period=rises[2] - rises[0], current=sum(charges) / sum(ramp_times))


def current_law(currents):
    """B_S in kelvin and the exponent M_S of I_S = A T^M_S exp(-B_S/T).

    Three or more temperatures fit both; two fix M_S at 0.5, the law of the trim.
    """
    if len(currents) < 2:
        raise BenchError("the sensing current law needs two temperatures")
    kelvin = np.array(sorted(currents))
    amps = np.array([currents[t] for t in sorted(currents)])
    if np.any(amps <= 0) or not np.all(np.isfinite(amps)):
        raise BenchError(f"a sensing current is not positive: {list(amps)}")
    if len(currents) == 2:
        slope = np.polyfit(1.0 / kelvin, np.log(amps / np.sqrt(kelvin)), 1)[0]
        b_s, m_s = -slope, 0.5
    else:
        columns = np.column_stack([np.ones_like(kelvin), np.log(kelvin), -1.0 / kelvin])
        _, m_s, b_s = np.linalg.lstsq(columns, np.log(amps), rcond=None)[0]
    # the pair's effective activation rises with T, so the three-point fit takes a large
    # exponent and may take a negative B_S; what must hold is a current rising with T
    rise = m_s / kelvin + b_s / kelvin ** 2
    if not np.all(rise > 0):
        raise BenchError(f"the sensing current falls with temperature (B_S = {b_s:g} K, "
                         f"M_S = {m_s:g})")
    return float(b_s), float(m_s)


def model_equation(parameters, temp, speed):
    """P = 2 (C_eff VPTAT / I_S + t_d) with the model's laws in temperature."""
    kelvin = temp + KELVIN
    vptat = parameters.vptat * kelvin / T_REF
    current = parameters.i_s * (kelvin / T_REF) ** parameters.m_s * np.exp(
        parameters.b_s * (1 / T_REF - 1 / kelvin))
    delay = parameters.delay[speed] * parameters.i_s / current
    return 2 * (parameters.c_eff[speed] * vptat / current + delay)


def parse_changes(text):
    """Changes of the model's OUT as (seconds, level) from the wrapper's lines."""
    if re.search(r"^\s*error\b", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError("the model run reports an error")
    changes = []
    for level, stamp in re.findall(r"^out (\S+) (\S+)\s*$", text, re.MULTILINE):
        if level not in ("0", "1"):
            raise BenchError(f"OUT is {level} at {stamp} ns")
        try:
            changes.append((1e-9 * float(stamp), int(level)))
        except ValueError:
            raise BenchError(f"time {stamp!r} is not a number") from None
    return changes


def model_period(changes):
    """Period of OUT between its last two rising edges, the first period left out."""
    rises = [time for (time, level), (_, before) in zip(changes[1:], changes[:-1])
             if level == 1 and before == 0]
    if len(rises) < 3:
        raise BenchError(f"OUT rose {len(rises)} times in the model run, 3 needed")
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise BenchError("the model's rising edges are out of order")
    return rises[-1] - rises[-2]


def relative_errors(model, transistors):
    """|P_model - P_transistors| / P_transistors in % for each speed, and the worse."""
    errors = {}
    for speed, period in transistors.items():
        if not period > 0:
            raise BenchError(f"the transistor period in {sensor.speed_name(speed)} is {period!r}")
        errors[speed] = 100 * abs(model[speed] - period) / period
    return errors, max(errors.values())


def model_blocks(parameters, temp):
    """The model's VPTAT, I_S, C_eff, t_d and period at one temperature, in SI units."""
    kelvin = temp + KELVIN
    current = parameters.i_s * (kelvin / T_REF) ** parameters.m_s * np.exp(
        parameters.b_s * (1 / T_REF - 1 / kelvin))
    values = {"vptat": parameters.vptat * kelvin / T_REF, "i_s": current}
    for speed in SPEEDS:
        name = sensor.speed_name(speed)
        delay = parameters.delay[speed] * parameters.i_s / current
        values[f"c_eff_{name}"] = parameters.c_eff[speed]
        values[f"t_d_{name}"] = delay
        values[f"period_core_{name}"] = 2 * (parameters.c_eff[speed] * values["vptat"] / current
                                             + delay)
    return values


def transistor_blocks(vptat, current, cores):
    """The same quantities from the block runs at one temperature, in SI units."""
    values = {"vptat": vptat, "i_s": current}
    for speed in SPEEDS:
        name = sensor.speed_name(speed)
        values[f"c_eff_{name}"] = cores[speed].c_eff
        values[f"t_d_{name}"] = cores[speed].delay
        values[f"period_core_{name}"] = cores[speed].period
    return values


def block_rows(corner, measured, parameters):
    """Rows of the per-block table, the transistors' value beside the model's."""
    rows = []
    for temp in BLOCK_TEMPS:
        if temp not in measured:
            raise BenchError(f"no block runs at {temp:g} C")
        model_values = model_blocks(parameters, temp)
        for quantity, unit, scale in BLOCK_QUANTITIES:
            value = measured[temp].get(quantity)
            if value is None:
                raise BenchError(f"{quantity} is missing at {temp:g} C")
            if not np.isfinite(value) or not value > 0:
                raise BenchError(f"{quantity} at {temp:g} C is {value!r}")
            rows.append({"corner": corner, "temp_c": f"{temp:g}", "quantity": quantity,
                         "unit": unit, "transistors": f"{scale * value:.6g}",
                         "model": f"{scale * model_values[quantity]:.6g}"})
    return rows


# netlist

def subcircuits(text):
    """Every subcircuit as its port list and element lines, by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is not None:
                cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return cells


def cascode_devices(cells, cell="osc_core", gate="vcas", channel="ramp", path="xcore"):
    """The PMOS devices under a cell whose gate is on one net and whose drain or source is on
    another, as (instance path, +1 where the drain is on that net)."""
    if cell not in cells:
        raise BenchError(f"the netlist holds no {cell}")
    found = []
    for line in cells[cell][1]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [w.lower() for w in words[1:] if "=" not in w]
        nodes, model = plain[:-1], plain[-1]
        name = f"{path}.{words[0].lower()}"
        if model == "sg13_lv_pmos" and len(nodes) == 4:
            drain, device_gate, source, _ = nodes
            if device_gate == gate and channel in (drain, source):
                found.append((name, 1 if drain == channel else -1))
        elif model in cells:
            ports = cells[model][0]
            gates = [port for node, port in zip(nodes, ports) if node == gate]
            channels = [port for node, port in zip(nodes, ports) if node == channel]
            for inner_gate in gates:
                for inner_channel in channels:
                    found += cascode_devices(cells, model, inner_gate, inner_channel, name)
    return found


def current_probes(netlist_text):
    """ngspice vectors of the cascode's drain current into RAMP, with their signs.

    No net inside the extracted core can carry a current probe, so the charge into RAMP is
    read as the channel current of the sensing cascode, the one device that feeds RAMP from
    the supply. Its junction and overlap charge belongs to RAMP, which drops out of P.
    """
    devices = cascode_devices(subcircuits(netlist_text))
    if not devices:
        raise BenchError("no PMOS with its gate on VCAS feeds RAMP in osc_core")
    return [(f"@n.{path}.nsg13_lv_pmos[ids]", sign) for path, sign in devices]


# simulations

class ModelBench:
    def __init__(self, workdir, header, netlist, process, vdd, workers=2):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.process = process
        self.vdd = vdd
        self.runner = Runner(workdir, header, netlist, process, workers=workers)
        self.pool = ThreadPoolExecutor(max_workers=workers)

    def corner_header(self, temp):
        return sensor.corner_header(self.header, temp, self.vdd)

    def generator(self, temp=TEMP_C):
        deck = sensor.GENERATOR_DECK.format(
            temp=f"{temp:g}", vdd=f"{self.vdd:g}", header=self.corner_header(temp),
            netlist=self.netlist, loads=sensor.GENERATOR_LOADS, tstep=f"{PTAT_STEP:g}",
            tstop=f"{PTAT_STOP:g}", half=f"{self.vdd / 2:g}", after_ready=f"{PTAT_STOP:g}")
        path, _ = self.runner.ngspice(deck, "ptat_gen" + temp_suffix(temp))
        time, (vptat, vcas, ready, supply) = read_columns(path / "generator.txt", 4)
        if abs(supply[-1] - self.vdd) > 1e-3 * self.vdd:
            raise BenchError(f"the generator's supply ends at {supply[-1]:g} V")
        return settled_levels(time, vptat, vcas, ready, self.vdd)

    def sensing_current(self, temp, vcas, name=None):
        # the sensing pair alone from near its end state, with the generator's VCAS
        deck = sensor.ESTIMATE_DECK.format(
            temp=f"{temp:g}", vdd=f"{self.vdd:g}", header=self.corner_header(temp), root=ROOT,
            cas=f"{vcas:.6g}", mid=f"{self.vdd - 0.12:g}", low=f"{self.vdd - 0.25:g}")
        _, text = self.runner.ngspice(deck, name or f"sense_t{temp:g}")
        return sensor.parse_current(text)

    def core(self, speed, vptat, vcas, current, temp=TEMP_C):
        probes = current_probes(Path(self.netlist).read_text())
        units = 1 + 3 * speed
        half_estimate = sensor.UNIT_CAP * vptat / current
        stops = []
        for number, attempt in enumerate(sensor.attempts(self.process)):
            tolerances = sensor.TOLERANCES[attempt.tolerances]
            deck = CORE_DECK.format(
                temp=f"{temp:g}", vdd=f"{self.vdd:g}", speed=speed,
                header=self.corner_header(temp), netlist=self.netlist,
                ramp=sensor.supply_ramp(self.vdd), ramp_end=f"{sensor.RAMP_END:g}",
                vptat=f"{vptat:.6g}", vcas_drop=f"{self.vdd - vcas:.6g}",
                ready=f"{CORE_READY:g}", ready_end=f"{CORE_READY + 1e-6:g}",
                speed_volts=f"{self.vdd * speed:g}",
                currents=" ".join(probe for probe, _ in probes),
                abstol=f"{tolerances.abstol_for(current):.2g}", reltol=f"{tolerances.reltol:g}",
                trtol=f"{tolerances.trtol:g}", tstep=f"{2 * half_estimate / attempt.divisor:.5g}",
                tstop=f"{CORE_READY + CORE_SLACK * (CORE_RISES + 3) * units * half_estimate:.4g}",
                rises=CORE_RISES, half=f"{self.vdd / 2:g}")
            name = (f"core_{sensor.speed_name(speed)}" + temp_suffix(temp)
                    + (f"_retry{number}" if number else ""))
            try:
                path, _ = self.runner.ngspice(deck, name)
            except sensor.SolverStop as error:
                stops.append(f"{attempt.label}: {error}")
                continue
            self.runner.retries[name] = number
            time, columns = read_columns(path / "core.txt", 2 + len(probes))
            into_ramp = sum(sign * column for (_, sign), column in zip(probes, columns[2:]))
            return core_figures(time, columns[0], columns[1], into_ramp, vptat, self.vdd / 2)
        self.runner.retries[f"core_{sensor.speed_name(speed)}{temp_suffix(temp)}"] = len(stops)
        raise BenchError(f"the core run in {sensor.speed_name(speed)} stopped at every attempt "
                         f"({'; '.join(stops)})")

    def parameters(self, with_sensor=True):
        """The model's parameters, and the whole sensor's periods when asked for.

        Every simulation goes through the pool, so that at most its workers run at once;
        the long runs (4x) are queued first.
        """
        vptat, vcas = self.pool.submit(self.generator).result()
        sensing = {TEMP_C: self.pool.submit(self.sensing_current, TEMP_C, vcas)}
        sensors = {}
        if with_sensor:
            sensors[1] = self.pool.submit(self.runner.period, Point(TEMP_C, self.vdd, 1))
        current = sensing[TEMP_C].result()
        cores = {speed: self.pool.submit(self.core, speed, vptat, vcas, current)
                 for speed in reversed(SPEEDS)}
        for temp in FIT_TEMPS:
            sensing[temp] = self.pool.submit(self.sensing_current, temp, vcas)
        if with_sensor:
            sensors[0] = self.pool.submit(self.runner.period, Point(TEMP_C, self.vdd, 0))
        currents = {temp: future.result() for temp, future in sensing.items()}
        cores = {speed: cores[speed].result() for speed in SPEEDS}
        b_s, m_s = current_law({temp + KELVIN: amps for temp, amps in currents.items()})
        parameters = Parameters(vptat=vptat, vcas=vcas, i_s=current, b_s=b_s, m_s=m_s,
                                c_eff={speed: cores[speed].c_eff for speed in SPEEDS},
                                delay={speed: cores[speed].delay for speed in SPEEDS})
        periods = {speed: sensors[speed].result() for speed in sorted(sensors)}
        return parameters, currents, cores, periods

    def block_figures(self, parameters, cores):
        """The block quantities on transistors at each of BLOCK_TEMPS, in SI units.

        Away from 37 C every block is biased by the generator at its own temperature, so
        the sensing pair sees that run's VCAS and not the one that the current law was
        fitted with. At 37 C the parameters' own runs are taken.
        """
        others = [temp for temp in BLOCK_TEMPS if temp != TEMP_C]
        generators = {temp: self.pool.submit(self.generator, temp) for temp in others}
        levels = {temp: future.result() for temp, future in generators.items()}
        sensing = {temp: self.pool.submit(self.sensing_current, temp, levels[temp][1],
                                          f"sense_t{temp:g}_own_vcas")
                   for temp in others}
        currents = {temp: future.result() for temp, future in sensing.items()}
        runs = {(temp, speed): self.pool.submit(self.core, speed, *levels[temp], currents[temp],
                                                temp)
                for speed in reversed(SPEEDS) for temp in others}
        measured = {TEMP_C: transistor_blocks(parameters.vptat, parameters.i_s, cores)}
        for temp in others:
            measured[temp] = transistor_blocks(
                levels[temp][0], currents[temp],
                {speed: runs[temp, speed].result() for speed in SPEEDS})
        return measured


def temp_suffix(temp):
    """Run folder suffix away from 37 C, so that the default runs keep their names."""
    return "" if temp == TEMP_C else f"_t{temp:g}"


def run_model(parameters, speed, workdir, temp=TEMP_C, model=MODEL):
    """The model's period in Icarus at one temperature and speed."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = f"model_{sensor.speed_name(speed)}_t{temp:g}".replace("-", "m").replace(".", "p")
    overrides = dict(parameters.overrides(temp), SPEED_LEVEL=speed, CHANGES=MODEL_CHANGES)
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp"]
    command += [f"-Pmodel_top.{key}={value:.9g}" for key, value in overrides.items()]
    command += [str(MODEL_TOP), str(model)]
    try:
        build = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")
        run = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=workdir, capture_output=True,
                             text=True)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {error.filename}") from None
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}")
    return model_period(parse_changes(run.stdout))


def write_curve(path, corner, vdd, periods):
    path = Path(path)
    new = not path.exists()
    with path.open("a", newline="") as handle:
        if new:
            handle.write("# benches/model.py --curve: ensign_therm_model in Icarus, its parameters "
                         "from the block benches at each corner\n")
        writer = csv.writer(handle)
        if new:
            writer.writerow(["corner", "temp_c", "vdd", "period_1x_us", "period_4x_us"])
        for temp in CURVE_TEMPS:
            writer.writerow([corner, f"{temp:g}", f"{vdd:g}",
                             f"{1e6 * periods[temp, 0]:.6g}", f"{1e6 * periods[temp, 1]:.6g}"])


def write_blocks(path, rows):
    path = Path(path)
    new = not path.exists()
    with path.open("a", newline="") as handle:
        if new:
            handle.write("# benches/model.py --blocks: ptat_gen, the sensing pair and the "
                         "extracted core with the schematic toggle, each biased by ptat_gen at "
                         "its own temperature, beside the laws of ensign_therm_model with its "
                         "parameters from 37 C; period_core is the core run's period, not the "
                         "whole sensor's\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        if new:
            writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--curve", help="CSV file that the model's periods from 0 to 70 C are "
                                      "appended to; the transistor runs are left out")
    mode.add_argument("--blocks", help="CSV file that each block's values on transistors and in "
                                       "the model at 0, 37 and 70 C are appended to; the whole "
                                       "sensor is left out")
    args = parser.parse_args(argv)
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    bench = ModelBench(workdir, Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                       os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_PROCESS", ""), vdd,
                       workers=int(os.environ.get("SENSOR_WORKERS", "2")))
    try:
        parameters, currents, cores, transistors = bench.parameters(
            with_sensor=not (args.curve or args.blocks))

        print(f"vptat_mv = {1e3 * parameters.vptat:.4f}")
        print(f"vcas_drop_mv = {1e3 * (vdd - parameters.vcas):.4f}")
        print(f"i_s_pa = {1e12 * parameters.i_s:.4f}")
        for temp in FIT_TEMPS:
            print(f"i_s_{temp:g}c_pa = {1e12 * currents[temp]:.4f}")
        print(f"b_s_k = {parameters.b_s:.2f}")
        print(f"m_s = {parameters.m_s:.4f}")
        for speed in SPEEDS:
            name = sensor.speed_name(speed)
            print(f"c_eff_{name}_ff = {1e15 * cores[speed].c_eff:.3f}")
            print(f"t_d_{name}_us = {1e6 * cores[speed].delay:.4f}")
            print(f"i_core_{name}_pa = {1e12 * cores[speed].current:.4f}")
            print(f"period_core_{name}_us = {1e6 * cores[speed].period:.4f}")

        if args.curve:
            periods = {(temp, speed): run_model(parameters, speed, workdir / "curve", temp)
                       for temp in CURVE_TEMPS for speed in SPEEDS}
            write_curve(args.curve, os.environ.get("SIGNOFF_CORNER", ""), vdd, periods)
            print(f"curve_rows = {len(CURVE_TEMPS)}")
            return 0

        if args.blocks:
            rows = block_rows(os.environ.get("SIGNOFF_CORNER", ""),
                              bench.block_figures(parameters, cores), parameters)
            write_blocks(args.blocks, rows)
            print(f"block_rows = {len(rows)}")
            return 0

        model = {speed: run_model(parameters, speed, workdir) for speed in SPEEDS}
        errors, worst = relative_errors(model, transistors)
        for speed in SPEEDS:
            name = sensor.speed_name(speed)
            print(f"period_model_{name}_us = {1e6 * model[speed]:.4f}")
            print(f"period_{name}_us = {1e6 * transistors[speed]:.4f}")
            print(f"err_{name}_pct = {errors[speed]:.4f}")
        print(f"err_pct = {worst:.4f}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        bench.runner.abandon()
        return 1
    finally:
        bench.pool.shutdown(cancel_futures=True)
        print(f"runs_retried = {sum(attempt > 0 for attempt in bench.runner.retries.values())}")
        print(f"ngspice_cpu_s = {bench.runner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
