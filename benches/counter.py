"""Counter benches in Icarus: codes against the period model, and outputs after reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MODEL = "model/ensign_therm_model.sv"
COUNTER = "logic/therm_counter.sv"

# bench, its figure, its sources and the line it prints for each item that it counts
BENCHES = (
    ("counter_tb", "failures", (MODEL, COUNTER, "benches/counter/counter_tb.sv"), "FAIL at "),
    ("reset_tb", "unknown_outputs", (COUNTER, "benches/counter/reset_tb.sv"), "unknown output bit "),
)


class BenchError(Exception):
    pass


def summary(log, figure, item):
    """The figure that a bench prints once as 'figure = N', checked against its item lines."""
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\d+)$")
    found = [line.strip() for line in log.splitlines() if line.strip().startswith(figure)]
    if not found:
        raise BenchError(f"no '{figure} = N' line")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{figure}' lines")
    match = pattern.match(found[0])
    if not match:
        raise BenchError(f"garbled summary line '{found[0]}'")
    value = int(match.group(1))
    items = sum(1 for line in log.splitlines() if line.startswith(item))
    if items != value:
        raise BenchError(f"'{figure} = {value}' with {items} '{item.strip()}' lines")
    return value


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def run_bench(folder, name, sources):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"

    compiled = subprocess.run([iverilog, "-g2012", "-o", str(image), *[str(ROOT / source) for source in sources]],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = ran.stdout + ran.stderr
    log_path.write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with exit status {ran.returncode}, see {log_path}")
    return log


def main(argv):
    if len(argv) > 1:
        folder = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("counter bench: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = []
    try:
        for name, figure, sources, item in BENCHES:
            log = run_bench(folder, name, sources)
            figures.append((figure, summary(log, figure, item)))
    except BenchError as error:
        print(f"counter bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
