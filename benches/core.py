"""Core bench: the extracted osc_core with the schematic toggle, ratio of the 4x period to the 1x period."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensor  # noqa: E402
from model import ModelBench  # noqa: E402
from sensor import KELVIN, BenchError  # noqa: E402

# bench levels in place of the generator, so a slip in the core alone moves the ratio
VPTAT_37C = 0.3
VCAS_DROP = 0.42
LOOP_CELLS = ("toggle", "out_buf")


def bench_levels(temp, vdd):
    """VPTAT proportional to absolute temperature, and VCAS a fixed drop below the supply."""
    return VPTAT_37C * (temp + KELVIN) / (37.0 + KELVIN), vdd - VCAS_DROP


def loop_netlist(core_netlist, path):
    """The drawn core as signoff supplies it, with the schematic cells that close its loop."""
    try:
        parts = [Path(core_netlist).read_text()]
    except OSError as error:
        raise BenchError(f"cannot read the netlist {core_netlist}: {error}") from None
    parts += [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in LOOP_CELLS]
    Path(path).write_text("\n".join(parts))
    return path


def speed_ratio(periods):
    if not all(period > 0 for period in periods.values()):
        raise BenchError(f"a core period is not positive: {periods}")
    return periods[1] / periods[0]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    try:
        netlist = loop_netlist(os.environ["SIGNOFF_NETLIST"], workdir / "loop.spice")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bench = ModelBench(workdir, Path(os.environ["SIGNOFF_HEADER"]).read_text(), str(netlist),
                       os.environ.get("SIGNOFF_PROCESS", ""), vdd,
                       workers=int(os.environ.get("SENSOR_WORKERS", "2")))
    vptat, vcas = bench_levels(temp, vdd)
    try:
        current = bench.sensing_current(temp, vcas)
        print(f"isns_pa = {1e12 * current:.4f}")

        # the 4x run is the longer, so it starts first
        runs = {speed: bench.pool.submit(bench.core, speed, vptat, vcas, current, temp)
                for speed in reversed(sensor.SPEEDS)}
        periods = {speed: runs[speed].result().period for speed in sensor.SPEEDS}
        for speed in sensor.SPEEDS:
            print(f"period_{sensor.speed_name(speed)}_us = {1e6 * periods[speed]:.4f}")
        print(f"speed_ratio = {speed_ratio(periods):.5f}")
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
