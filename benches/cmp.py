"""Comparator bench: delay, offset and current of the comparator in the relaxation loop of
sense_src, cap_bank and toggle, each speed from the supply ramp."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
from core import bench_levels  # noqa: E402
from sensor import BenchError  # noqa: E402

# the ramp crossings that set the slope, as shares of VPTAT
LEVEL_LOW = 0.65
LEVEL_HIGH = 0.9

# the supply and bias rise over a fiftieth of the ramp time, RDY rises at a tenth, and a
# run lasts eight ramps in 1x after it
RAMP_SHARE = 50
READY_SHARE = 10
READY_RISE = 100e-9
RAMPS = 8

RUN_FIGURES = ("td_frac_pct", "offset_mv")
CURRENT_FIGURES = ("icmp_total_na", "icmp_static_na", "edge_charge_fc", "inn_kick_mv")

LOOP_DECK = """\
ensign-therm comparator in the relaxation loop, {temp} C, {vdd} V, {speed}
{header}
.include {netlist}
.include {root}/cells/sense_src.spice
.include {root}/cells/cap_bank.spice
.include {root}/cells/comparator.spice
vsup vdd 0 pwl(0 0 {tsup} {vdd})

* the sensing source has its own filtered supply, because on the ideal one the step
* stalls at the supply's branch current at the slow corner
rsrc vdd vdds 1k
csrc vdds 0 10p

* the loop of osc_core, with the comparator's supply current read by a 0 V probe
vcasr vcasr 0 pwl(0 0 {tsup} {vcas})
rcas vcasr vcas 1meg
ccas vcas 0 1p
xsrc vdds 0 vcas ramp icmp sense_src
vic vdd vddc 0
xdut vddc 0 ramp inn icmp cmp comparator
xbank 0 ramp ga gb ra rb ja jb ha hb clr cap_bank
xtog vdd 0 cmp rdy speed phi ga gb ra rb ja jb ha hb clr toggle
cphi phi 0 5f

* vptat stand-in, ramped with the supply
binn innr 0 v='{vptat}*min(time/{tsup}, 1)'
rinn innr inn 1meg
xci inn 0 cap_cmim w=5.75u l=5.75u

* ready and speed
vrdy rdys 0 pwl(0 0 {trdy} 0 {trdy_on} {vdd})
rrdy rdys rdy 10k
crdy rdy 0 5f
vspeed speeds 0 pwl(0 0 {tsup} {speed_volts})
rspeed speeds speed 10k
cspeed speed 0 5f
{window}
.control
set num_threads=1
set bad = 0
save v(ramp) v(inn) v(cmp) i(vic)
option abstol={abstol} reltol={reltol} trtol={trtol}

* from the ready edge, five ramp ends; any high level of the comparator's output at the
* ready edge, while its bias comes up with the supply, is waited out first
stop when time > {trdy_end}
tran {tstep} {tstop} 0 {tstep}
delete all
let level = v(cmp)[length(time)-1]
if level > {half}
  stop when v(cmp) < {half}
  resume
  delete all
end
stop when v(cmp) > {half}
resume
delete all
repeat 4
  stop when v(cmp) < {half}
  resume
  delete all
  stop when v(cmp) > {half}
  resume
  delete all
end

* ramps 3 to 5 after the ready edge, each from the trip that ended the ramp before
let tdsum = 0
let thsum = 0
let offsum = 0
foreach k 3 4 5
  let km = $k - 1
  set km = "$&km"
  let ts = -1
  let t1 = -1
  let t2 = -1
  let tc = -1
  let vi = -1
  meas tran ts when v(cmp)={half} rise=$km td={trdy_end}
  if ts < 0
    set bad = 1
    let ts = 0
  end
* the ramp is sought a twentieth of a ramp after the trip, once the swap has pulled it down
  let after = ts + {ramp_time}/20
  meas tran t1 when v(ramp)={level_low} rise=1 td=$&after
  meas tran t2 when v(ramp)={level_high} rise=1 td=$&after
  meas tran tc when v(cmp)={half} rise=1 td=$&t2
  meas tran vi find v(inn) at=$&t1
  if t1 <= ts
    set bad = 1
  end
  if t2 <= t1
    set bad = 1
    let t2 = t1 + 1
  end
  if tc <= t2
    set bad = 1
  end
  if vi < 0
    set bad = 1
  end

* crossing extrapolated from the ramp slope, so an early trip gives a negative delay
  let slope = ({level_high} - {level_low})/(t2 - t1)
  let tx = t2 + (vi - {level_high})/slope
  let tdsum = tdsum + tc - tx
  let thsum = thsum + tc - ts
  let offsum = offsum + slope*(tc - tx)
end
let td_frac_pct = 100*tdsum/thsum
let offset_mv = 1000*offsum/3
{currents}
if $bad = 0
{echo}
else
  echo "error: a comparator measure failed"
end
.endc
.end
"""

# 1x only: supply current and inn kick over ramps 3 to 5
CURRENT_MEASURES = """\
let ta = -1
let tb = -1
meas tran ta when v(cmp)={half} rise=2 td={trdy_end}
meas tran tb when v(cmp)={half} rise=5 td={trdy_end}
if tb <= ta
  set bad = 1
end
let iavg = -1
let imid = -1
let innhi = -1
let innlo = -1
let tm1 = ta + 0.25*(tb - ta)/3
let tm2 = ta + 0.75*(tb - ta)/3
meas tran iavg avg i(vic) from=$&ta to=$&tb
meas tran imid avg i(vic) from=$&tm1 to=$&tm2
meas tran innhi max v(inn) from=$&ta to=$&tb
meas tran innlo min v(inn) from=$&ta to=$&tb
if iavg < 0
  set bad = 1
end
if imid < 0
  set bad = 1
end
if innlo < 0
  set bad = 1
end
let icmp_total_na = 1e9*iavg
let icmp_static_na = 1e9*imid
let edge_charge_fc = 1e15*(iavg - imid)*(tb - ta)/6
let inn_kick_mv = 1000*(innhi - innlo)"""


def ramp_time(vptat, current):
    """Time for the sensing current to take one 1x unit of the bank up to VPTAT."""
    return sensor.UNIT_CAP * vptat / current


def run_figures(speed):
    return RUN_FIGURES + (CURRENT_FIGURES if speed == 0 else ())


def loop_deck(header, netlist, temp, vdd, speed, current, attempt):
    vptat, vcas = bench_levels(temp, vdd)
    tolerances = sensor.TOLERANCES[attempt.tolerances]
    ramp = ramp_time(vptat, current)
    units = 1 + 3 * speed
    ready = ramp / READY_SHARE
    ready_end = ready + 2 * READY_RISE
    half = f"{vdd / 2:g}"
    window = sensor.breakpoint_window(ready) if attempt.window else ""
    return LOOP_DECK.format(
        temp=f"{temp:g}", vdd=f"{vdd:g}", speed=sensor.speed_name(speed), header=header,
        netlist=netlist, root=ROOT, tsup=f"{ramp / RAMP_SHARE:.6g}", vcas=f"{max(vcas, 0):.6g}",
        vptat=f"{vptat:.6g}", trdy=f"{ready:.6g}", trdy_on=f"{ready + READY_RISE:.6g}",
        speed_volts=f"{vdd * speed:g}", window=window,
        abstol=f"{tolerances.abstol_for(current):.2g}", reltol=f"{tolerances.reltol:g}",
        trtol=f"{tolerances.trtol:g}", trdy_end=f"{ready_end:.6g}",
        tstep=f"{2 * ramp / attempt.divisor:.5g}",
        tstop=f"{ready + RAMPS * units * ramp:.6g}", half=half,
        ramp_time=f"{units * ramp:.6g}", level_low=f"{LEVEL_LOW * vptat:.6g}",
        level_high=f"{LEVEL_HIGH * vptat:.6g}",
        currents=CURRENT_MEASURES.format(half=half, trdy_end=f"{ready_end:.6g}") if speed == 0
        else "",
        echo="\n".join(f'  echo "{name} = $&{name}"' for name in run_figures(speed)))


def read_figures(text, names):
    """Each named figure, printed exactly once as a finite number in a run's log."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}")
        figures[name] = value
    return figures


def worse_delay(fractions):
    """The larger delay share of the two speeds."""
    return max(fractions.values())


def worse_offset(offsets):
    """The offset furthest from zero, with its sign."""
    return max(offsets.values(), key=abs)


def run_speed(runner, header, netlist, temp, vdd, speed, current):
    """The speed's figures, from the first attempt that the solver carries through."""
    names = run_figures(speed)
    label = f"loop_{sensor.speed_name(speed)}"
    stops = []
    for number, attempt in enumerate(sensor.attempts(runner.process)):
        deck = loop_deck(header, netlist, temp, vdd, speed, current, attempt)
        try:
            _, text = runner.ngspice(deck, label + (f"_retry{number}" if number else ""))
        except sensor.SolverStop as error:
            stops.append(f"{attempt.label}: {error}")
            continue
        runner.retries[label] = number
        return read_figures(text, names)
    runner.retries[label] = len(stops)
    raise BenchError(f"the {sensor.speed_name(speed)} run stopped at every attempt "
                     f"({'; '.join(stops)})")


def sensing_current(runner, header, temp, vdd):
    # the sensing pair alone from near its end state, at the bench's VCAS
    _, vcas = bench_levels(temp, vdd)
    deck = sensor.ESTIMATE_DECK.format(
        temp=f"{temp:g}", vdd=f"{vdd:g}", header=header, root=ROOT, cas=f"{max(vcas, 0):.6g}",
        mid=f"{vdd - 0.12:g}", low=f"{vdd - 0.25:g}")
    _, text = runner.ngspice(deck, "sense")
    return sensor.parse_current(text)


def report(figures):
    fractions = {speed: figures[speed]["td_frac_pct"] for speed in sensor.SPEEDS}
    offsets = {speed: figures[speed]["offset_mv"] for speed in sensor.SPEEDS}
    for speed in sensor.SPEEDS:
        print(f"td_frac_{sensor.speed_name(speed)}_pct = {fractions[speed]:.4f}")
    print(f"td_frac_pct = {worse_delay(fractions):.4f}")
    print(f"offset_mv = {worse_offset(offsets):.4f}")
    for name in CURRENT_FIGURES:
        print(f"{name} = {figures[0][name]:.4f}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = sensor.Runner(workdir, header, netlist, os.environ.get("SIGNOFF_PROCESS", ""),
                           workers=int(os.environ.get("SENSOR_WORKERS", "2")))
    try:
        current = sensing_current(runner, header, temp, vdd)
        print(f"isns_pa = {1e12 * current:.4f}")

        # the 4x run is the longer, so it starts first
        figures = runner.map(
            lambda speed: run_speed(runner, header, netlist, temp, vdd, speed, current),
            tuple(reversed(sensor.SPEEDS)))
        report(figures)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"runs_retried = {sum(attempt > 0 for attempt in runner.retries.values())}")
        print(f"ngspice_cpu_s = {runner.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
