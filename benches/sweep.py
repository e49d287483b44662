"""Whole-sensor sweeps that end in a two-point trim: the trim and line benches."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

from ensign_trim import KELVIN, TrimError, fit, solve_temperature  # noqa: E402

CAL_TEMPS = (25.0, 50.0)
TRIM_CHECK_TEMPS = (20.0, 37.0, 60.0)
LINE_SUPPLIES = (0.9, 1.0, 1.1, 1.2, 1.32)
LINE_TEMP = 37.0
LINE_CAL_SUPPLY = 1.2
SPEEDS = (0, 1)
WORKERS = 2

PERIOD_LINE = re.compile(r"^period_s\s+=\s+(\S+)\s*$", re.MULTILINE)

DECK = """\
ensign-therm whole sensor at {temp} C, {vdd} V, speed {speed}
{header}
.include {netlist}
.include {root}/cells/osc_core.spice
.include {root}/cells/ensign_therm.spice

xdut vdd 0 speed out ensign_therm
vsup vdd 0 {ramp}
vspeed speed_src 0 {speed_volts}
rspeed speed_src speed 10k
cspeed speed 0 5f

vcounter counter_vdd 0 {ramp}
xload load_q load_qn 0 out counter_vdd counter_vdd 0 sg13g2_dfrbp_1
cwire out 0 20f

vest est_vdd 0 {vdd}
vest_cas est_cas 0 {cas}
xest est_vdd 0 est_cas est_isns est_icmp sense_src
vest_isns est_isns 0 0.15
vest_icmp est_icmp 0 0.15

.control
set num_threads=1
save v(out) vest_isns#branch
op
let estimate = 2*{units}*0.505e-12*0.3*({temp}+273.15)/310.15/i(vest_isns)
let tstep = estimate/(200*{units})
let tstop = 100e-6 + 30*estimate
set tstep = "$&tstep"
set tstop = "$&tstop"
stop when v(out) < {half}
tran $tstep $tstop uic
repeat 3
  delete all
  stop when v(out) > {half}
  resume
  delete all
  stop when v(out) < {half}
  resume
end
delete all
let edge_2 = -1
let edge_3 = -1
meas tran edge_2 when v(out)={half} rise=2
meas tran edge_3 when v(out)={half} rise=3
if edge_2 > 0 and edge_3 > edge_2
  let period = edge_3 - edge_2
  echo "period_s = $&period"
end
.endc
.end
"""


class BenchError(RuntimeError):
    pass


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


def parse_period(text):
    """The one period that a point's run printed, in seconds."""
    found = PERIOD_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one period line, found {len(found)}")
    try:
        period = float(found[0])
    except ValueError:
        raise BenchError(f"period {found[0]!r} is not a number") from None
    if not period > 0.0:
        raise BenchError(f"period {period!r} is not positive")
    return period


def supply_ramp(vdd, steps=10, rise=100e-6):
    """A 100 us supply ramp in steps, so the solver cannot stride across it."""
    points = ["0 0"] + [f"{rise * k / steps:g} {vdd * k / steps:g}" for k in range(1, steps + 1)]
    return "pwl(" + " ".join(points) + ")"


def run_point(workdir, header, netlist, temp, vdd, speed):
    name = f"t{temp:g}_v{vdd:g}_s{speed}".replace(".", "p")
    deck = DECK.format(
        temp=f"{temp:g}", vdd=f"{vdd:g}", speed=speed, header=corner_header(header, temp, vdd),
        netlist=netlist, root=ROOT, speed_volts=f"{vdd * speed:g}", cas=f"{vdd - 0.42:g}",
        units=1 + 3 * speed, half=f"{vdd / 2:g}", ramp=supply_ramp(vdd),
    )
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                         text=True)
    (Path(workdir) / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice failed at {name}, see {name}.log")
    return parse_period(run.stdout)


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


def run_points(workdir, points):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {point: pool.submit(run_point, workdir, header, netlist, *point)
                   for point in points}
        return {point: future.result() for point, future in futures.items()}


def bench_trim(workdir, vdd):
    temps = sorted(set(CAL_TEMPS + TRIM_CHECK_TEMPS))
    periods = run_points(workdir, [(temp, vdd, speed) for speed in SPEEDS for temp in temps])
    worst = 0.0
    for speed in SPEEDS:
        speed_periods = {temp: periods[(temp, vdd, speed)] for temp in temps}
        for temp in temps:
            print(f"period_{1 + 3 * speed}x_{temp:g}c_us = {1e6 * speed_periods[temp]:.3f}")
        readings = trim_readings(speed_periods)
        errors = trim_errors(speed_periods)
        for temp, error in errors.items():
            print(f"reading_{1 + 3 * speed}x_{temp:g}c = {readings[temp]:.4f}")
            print(f"err_{1 + 3 * speed}x_{temp:g}c = {error:.4f}")
        worst = max(worst, max(errors.values()))
    print(f"err_max_c = {worst:.4f}")


def bench_line(workdir):
    points = [(temp, LINE_CAL_SUPPLY, speed) for speed in SPEEDS for temp in CAL_TEMPS]
    points += [(LINE_TEMP, vdd, speed) for speed in SPEEDS for vdd in LINE_SUPPLIES]
    periods = run_points(workdir, points)
    span = max(LINE_SUPPLIES) - min(LINE_SUPPLIES)
    worst = 0.0
    for speed in SPEEDS:
        spread, readings = line_spread(
            {temp: periods[(temp, LINE_CAL_SUPPLY, speed)] for temp in CAL_TEMPS},
            {vdd: periods[(LINE_TEMP, vdd, speed)] for vdd in LINE_SUPPLIES},
        )
        print(f"sens_{1 + 3 * speed}x = {spread / span:.4f}")
        worst = max(worst, spread / span)
    print(f"sens_c_per_v = {worst:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["trim", "line"])
    args = parser.parse_args(argv)
    workdir = os.environ["SIGNOFF_DIR"]
    try:
        if args.bench == "trim":
            bench_trim(workdir, float(os.environ["SIGNOFF_VDD"]))
        else:
            bench_line(workdir)
    except (BenchError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
